* Iglisma cascade whole-modulator record
.include $ROOT/ip/iglisma.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/ip/int3.spice
.include $ROOT/ip/int4.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/lib/modulator.spice
xdut vdd vss vddd inp inn refp refn cm iref clk dout clko mode dout2 iglisma
cload_dout2 dout2 vss 5f

* MODE through 100 ohm, rising 3.3 cycles in, away from every clock edge
.param tmode={tclk+3.3*period}
vmode mode_src 0 pwl(0 0 {tmode} 0 {tmode+1n} {vdd})
rmode mode_src mode 100

* +0.6 V differential (-3 dBFS) to cycle 90, then -0.6 V to cycle 170, stepped in phase 2
* A cascade cycle costs about 7 s on transistors, five times a single-loop one, so the record
* holds two DC levels and no sine.
.param tstep={tclk+90.7*period} tend={tclk+170*period}
vinp inp_src in_cm pwl(0 0 {tramp} 0.3 {tstep} 0.3 {tstep+1n} -0.3)
vinn inn_src in_cm pwl(0 0 {tramp} -0.3 {tstep} -0.3 {tstep+1n} 0.3)

.save v(clk) v(clko) v(dout) v(dout2) v(inp) v(inn) v(mode) i(vsup) i(vsupd)
.save v(vdd_src) v(vddd_src)
.save v(xdut.xstage2.x3p) v(xdut.xstage2.x3n) v(xdut.xstage2.x4p) v(xdut.xstage2.x4n)
.save v(xdut.xstage2.xint3.xota.vbnl) v(xdut.xstage2.xint4.xota.vbnl) v(xdut.xstage2.vbn2)
.tran 0.2n {tend} 0 1n uic

.control
run
wrdata cascade.txt v(clk) v(clko) v(dout) v(dout2) v(inp) v(inn) v(mode) v(xdut.xstage2.x3p) v(xdut.xstage2.x3n) v(xdut.xstage2.x4p) v(xdut.xstage2.x4n) v(xdut.xstage2.xint3.xota.vbnl) v(xdut.xstage2.xint4.xota.vbnl) v(xdut.xstage2.vbn2)

* average the power in cascade mode from cycle 20 to the end, 2 us to 9.5 us
meas tran vdd_current avg i(vsup) from=2u to=9.5u
meas tran vddd_current avg i(vsupd) from=2u to=9.5u
meas tran vdd_level avg v(vdd_src) from=2u to=9.5u
meas tran vddd_level avg v(vddd_src) from=2u to=9.5u
let power = -1e3 * (vdd_level * vdd_current + vddd_level * vddd_current)
echo "power_mw = $&power"
.endc
.end
