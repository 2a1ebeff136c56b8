Iglisma stage 2 port capacitance with MODE low
.include $ROOT/ip/int3.spice
.include $ROOT/ip/int4.spice
.include $ROOT/ip/stage2.spice

* Latches and floating plates have no DC path with MODE low. The shunt gives them one, and
* the operating point then finds the latches mid-rail, which stage 1 never sees.
.options rshunt=1e9
.param level=0

* supplies, references and bias
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrefp_src vrefp 0 1.925
vrefn_src vrefn 0 1.075
vcm_src vcm 0 1.5
iref vdd iref 20u
xbias vdd 0 iref vbp_src vbpc_src vbn_src vbnc_src bias

* ports, each through a probe source, phases and selects all low or all high
vmode mode 0 0
vx2p x2p 0 1.5
vx2n x2n 0 1.5
vp1 p1 0 {level*vdd}
vp1d p1d 0 {level*vdd}
vp2 p2 0 {level*vdd}
vp2d p2d 0 {level*vdd}
vr1 r1 0 {level*vdd}
vr1b r1b 0 {vdd-level*vdd}
vr0 r0 0 {level*vdd}
vr0b r0b 0 {vdd-level*vdd}
vvbp vbp vbp_src 0
vvbpc vbpc vbpc_src 0
vvbn vbn vbn_src 0
vvbnc vbnc vbnc_src 0
vvrefp vrefp_port vrefp 0
vvrefn vrefn_port vrefn 0
vvcm vcm_port vcm 0
xs2 vdd 0 vddd x2p x2n vrefp_port vrefn_port vcm_port p1 p1d p2 p2d r1 r1b r0 r0b
+ vbp vbpc vbn vbnc mode dout2 stage2

.control
set ports = ( x2p p1 p1d p2 p2d r1 r1b r0 r0b vbp vbpc vbn vbnc vrefp vrefn vcm )

* measure each port's capacitance at 1 MHz with the phases low, then high, in fF
foreach level 0 1
  alterparam level = $level
  reset
  op
  foreach port $ports
    alter v$port acmag = 1
    ac lin 1 1meg 1meg
    let cap = -1e15 * imag(i(v$port)) / (2 * pi * 1e6)
    echo "{$port}_cap{$level}_ff = $&cap"
    alter v$port acmag = 0
  end
end
.endc
.end
