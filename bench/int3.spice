Iglisma third and fourth integrator testbench
.include $ROOT/ip/int3.spice
.include $ROOT/ip/int4.spice

* Some held states need more than the default 100 iterations for their operating point.
.options method=gear reltol=1e-4 itl1=500

* supplies and bias current
* Stage 2 has a supply of its own, so i(vdd2) is int3 and int4 only.
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbp vbpc vbn vbnc bias

* references and VCM, 10 ohm each
vrefp_src vrefp_src 0 1.925
vrefn_src vrefn_src 0 1.075
vcm_src vcm_src 0 1.5
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10

* MODE low in cycle 0, high from 60 ns
* The operating point at time zero fails with MODE low, so MODE starts high.
vmode mode 0 PWL(0 {vdd} 2n {vdd} 2.5n 0 60n 0 60.5n {vdd})

* clock through 50 ohm: six cycles, phase 2 held, then phase 1 held
* CLK rises at 10 ns + 50 ns k. The second source raises CLK once more at 360 ns and holds it high.
vclk clk_src clk_hold PULSE(0 {vdd} 10n 0.5n 0.5n 24.5n 50n 6)
vhold clk_hold 0 PWL(0 0 360n 0 360.5n {vdd})
rclk clk_src clk 50

* stage 1 decision v1, changing 5 ns into phase 1
* v1 by cycle: - + + - + -
vq q_src 0 PWL(0 0 65n 0 65.3n {vdd} 165n {vdd} 165.3n 0 215n 0 215.3n {vdd} 265n {vdd} 265.3n 0)
vqb qb_src 0 PWL(0 {vdd} 65n {vdd} 65.3n 0 165n 0 165.3n {vdd} 215n {vdd} 215.3n 0 265n 0 265.3n {vdd})
rq q_src q 50
rqb qb_src qb 50
xclk vdd 0 clk q qb p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b clkgen

* stage 2 decision v2, changing 5 ns into phase 1
* v2 by cycle: - + + - - +
* In cycles 2 to 5 the patterns of x2, v1 and v2 are orthogonal, so each coefficient is found alone.
vq2 q2 0 PWL(0 0 65n 0 65.3n {vdd} 165n {vdd} 165.3n 0 265n 0 265.3n {vdd})

* stage 2 selects, gated by P2D as the clock generator gates R1 and R0
* Ideal sources stand in for a second clock generator, which would cost some 40 % of the
* transient's run time.
br12 r12 0 v = v(q2) > {vdd/2} ? v(p2d) : 0
br12b r12b 0 v = v(q2) > {vdd/2} ? v(p2db) : {vdd}
br02 r02 0 v = v(q2) > {vdd/2} ? 0 : v(p2d)
br02b r02b 0 v = v(q2) > {vdd/2} ? {vdd} : v(p2db)
cw_r12 r12 0 30f
cw_r12b r12b 0 30f
cw_r02 r02 0 30f
cw_r02b r02b 0 30f

* guess the phase 2 levels of the clocks
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0
.nodeset v(r1)=0 v(r1b)={vdd} v(r0)={vdd} v(r0b)=0

* x2 through 100 ohm a side
* x2 is 0 in cycles 0 and 1, +0.5 V in cycles 2 and 3, -0.5 V in cycles 4 and 5, then 0 again.
vx2p_src x2p_src 0 PWL(0 1.5 100n 1.5 101n 1.75 200n 1.75 201n 1.25 300n 1.25 301n 1.5)
vx2n_src x2n_src 0 PWL(0 1.5 100n 1.5 101n 1.25 200n 1.25 201n 1.75 300n 1.75 301n 1.5)
rx2p x2p_src x2p 100
rx2n x2n_src x2n 100

* int3 and int4 built from their cells, with a Tian probe in each output
* Each probe is a series source toward the network and a current source into the amplifier output.
* int3 is loaded by int4, and int4 by a comparator whose decisions are not used.
xota3 vdd2 0 sumn3 sump3 oap3 oan3 cmc3 vbp vbpc vbn vbnc mode int3_ota
vprbp3 xp3 oap3 dc 0 ac 0
vprbn3 xn3 oan3 dc 0 ac 0
iprbp3 0 oap3 dc 0 ac 0
iprbn3 0 oan3 dc 0 ac 0
xsc3 vdd2 0 x2p x2n vrefp vrefn vcm xp3 xn3 sump3 sumn3 cmc3
+ p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b r12 r12b r02 r02b vbn mode int3_sc
xota4 vdd2 0 sumn4 sump4 oap4 oan4 cmc4 vbp vbpc vbn vbnc mode int4_ota
vprbp4 xp4 oap4 dc 0 ac 0
vprbn4 xn4 oan4 dc 0 ac 0
iprbp4 0 oap4 dc 0 ac 0
iprbn4 0 oan4 dc 0 ac 0
xsc4 vdd2 0 xp3 xn3 vrefp vrefn vcm xp4 xn4 sump4 sumn4 cmc4
+ p1 p1b p1d p1db p2 p2b p2d p2db r12 r12b r02 r02b vbn mode int4_sc
xcmp vdd 0 xp4 xn4 p1 p1b vbn cq cqb comparator

* guess the held state of the integrators
.nodeset v(xp3)=1.5 v(xn3)=1.5 v(oap3)=1.5 v(oan3)=1.5 v(sump3)=1.5 v(sumn3)=1.5 v(cmc3)=0.94
.nodeset v(xp4)=1.5 v(xn4)=1.5 v(oap4)=1.5 v(oan4)=1.5 v(sump4)=1.5 v(sumn4)=1.5 v(cmc4)=0.94

* DC ties for the held phase, as in the int2 testbench
* The summing nodes and the CMFB nodes have no DC path. Each is tied through 1 GOhm to its
* output, offset by a source, so the operating point is defined without amplifying the error of an
* absolute tie. Before the AC analyses the offsets are set to the held state.
vtsp3 xp3 tsp3 0
rtsp3 tsp3 sump3 1g
vtsn3 xn3 tsn3 0
rtsn3 tsn3 sumn3 1g
rtap3 xp3 tavg3 1g
rtan3 xn3 tavg3 1g
vtcm3 tcm3 tavg3 -0.55
rtcm3 tcm3 cmc3 1g
vtsp4 xp4 tsp4 0
rtsp4 tsp4 sump4 1g
vtsn4 xn4 tsn4 0
rtsn4 tsn4 sumn4 1g
rtap4 xp4 tavg4 1g
rtan4 xn4 tavg4 1g
vtcm4 tcm4 tavg4 -0.55
rtcm4 tcm4 cmc4 1g

* switch-path test currents for int3's v2 branch and int4's DAC, zero except in the resistance
* checks
irc_ref vrefp xsc3.dac2p dc 0
irc_top sump3 xsc3.topp dc 0
irc_ref4 vrefp xsc4.dacp dc 0
irc_top4 sump4 xsc4.topp dc 0

* one 25 fF unit, measured for the rc figure
vcu_meas cu_meas 0 dc 0 ac 1
xcu_meas cu_meas 0 cap_cmim w=4.03u l=4.03u

.save v(vdd) i(vdd2) v(mode) v(x2p) v(x2n)
.save v(xp3) v(xn3) v(sump3) v(sumn3) v(cmc3) v(xp4) v(xn4) v(sump4) v(sumn4) v(cmc4)
.save v(vrefp) v(xsc3.dac2p) v(xsc3.topp) v(xsc4.dacp) v(xsc4.topp) i(vcu_meas)
.save v(oap3) v(oan3) v(oap4) v(oan4) i(vprbp3) i(vprbn3) i(vprbp4) i(vprbn4)

.control
set num_threads=1

* run the steps, hold phase 2, then hold phase 1
* The transient runs at reltol 2e-3, the operating points and AC analyses at 1e-4. Each operating
* point starts with gmin stepping, and a 1 TOhm shunt on every node, a thousand times the ties,
* cuts the time that the held phase 2 needs to converge by a fifth.
option reltol=2e-3
echo "int3: transient of six cycles, MODE low in cycle 0, phase 2 held from 310 ns, phase 1 from 361 ns"
tran 0.5n 410n
option reltol=1e-4 noopiter rshunt=1e12
set p_tran = $curplot
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
set vsup = "$&supply"

* stage 2 supply current with MODE low, over cycle 0
* The selects couple gate charge into the wells at every edge, so the cycle mean is near zero and
* of either sign. The figure is the larger of that mean and the leakage at the quiet ends of both
* phases.
meas tran idd_off avg i(vdd2) from=10n to=60n
meas tran idd_p1 find i(vdd2) at=33n
meas tran idd_p2 find i(vdd2) at=58n
let off = -1e6*idd_off
if abs(idd_p1) gt off/1e6
  let off = 1e6*abs(idd_p1)
end
if abs(idd_p2) gt off/1e6
  let off = 1e6*abs(idd_p2)
end
set mode_off_ua = "$&off"
meas tran idd_on avg i(vdd2) from=260n to=310n
let on = -1e6*idd_on
set mode_on_ua = "$&on"

* x3 and x4 at the start and end of each phase 2
let x3 = v(xp3) - v(xn3)
let x4 = v(xp4) - v(xn4)
let x3_start = vector(6)
let x3_end = vector(6)
let x4_start = vector(6)
let x4_end = vector(6)
let k = 1
while k lt 6
  let t_start = 35n + 50n*k
  let t_end = 60n + 50n*k
  meas tran x3a find x3 at=$&t_start
  meas tran x3b find x3 at=$&t_end
  meas tran x4a find x4 at=$&t_start
  meas tran x4b find x4 at=$&t_end
  let x3_start[k] = x3a
  let x3_end[k] = x3b
  let x4_start[k] = x4a
  let x4_end[k] = x4b
  let k = k + 1
end
let dx3 = x3_end - x3_start
let dx4 = x4_end - x4_start
set dx3 = ( $&dx3 )
set dx4 = ( $&dx4 )
echo "int3: x3 steps $dx3"
echo "int3: x4 steps $dx4"

* int3 coefficients from the orthogonal patterns of cycles 2 to 5
let coef = (dx3[2] + dx3[3] - dx3[4] - dx3[5]) / 2
set c3 = "$&coef"
let coef = (dx3[3] - dx3[2] - dx3[4] + dx3[5]) / (4*0.85)
set b3 = "$&coef"
let coef = (dx3[3] - dx3[2] + dx3[4] - dx3[5]) / (4*0.85)
set a3 = "$&coef"

* int4 coefficients, least squares of dx4 = c4 x3 - a4 v2 Vref over cycles 2 to 5
let v2 = vector(6)
let v2[2] = 1
let v2[3] = -1
let v2[4] = -1
let v2[5] = 1
let sxx = 0
let sxu = 0
let suu = 0
let sxd = 0
let sud = 0
let k = 2
while k lt 6
  let u = -0.85*v2[k]
  let sxx = sxx + x3_start[k]^2
  let sxu = sxu + x3_start[k]*u
  let suu = suu + u^2
  let sxd = sxd + x3_start[k]*dx4[k]
  let sud = sud + u*dx4[k]
  let k = k + 1
end
let det = sxx*suu - sxu^2
let coef = (sxd*suu - sud*sxu) / det
set c4 = "$&coef"
let coef = (sud*sxx - sxd*sxu) / det
set a4 = "$&coef"

* slope from 20% to 80% of int3's largest steps, cycles 3 and 5
* The last crossing of each level is taken, because the top plates' connection at the start
* of phase 2 kicks x3 and x4 the right way before the jump, at tt by 0.09 V in x4.
meas tran x3_start_3 find x3 at=185n
meas tran x3_end_3 find x3 at=210n
meas tran x3_start_5 find x3 at=285n
meas tran x3_end_5 find x3 at=310n
let step_rise = x3_end_3 - x3_start_3
let step_fall = x3_end_5 - x3_start_5
let level = x3_start_3 + 0.2*step_rise
meas tran t20_rise when x3=$&level rise=last from=185n to=210n
let level = x3_start_3 + 0.8*step_rise
meas tran t80_rise when x3=$&level rise=last from=185n to=210n
let level = x3_start_5 + 0.2*step_fall
meas tran t20_fall when x3=$&level fall=last from=285n to=310n
let level = x3_start_5 + 0.8*step_fall
meas tran t80_fall when x3=$&level fall=last from=285n to=310n
let slew_rise = 0.6*step_rise / (t80_rise - t20_rise) / 1e6
let slew_fall = -0.6*step_fall / (t80_fall - t20_fall) / 1e6
let slew = slew_rise
if slew_fall lt slew_rise
  let slew = slew_fall
end
set slew_v_per_us = "$&slew"

* the same for int4's largest steps, falling in cycle 2 and rising in cycle 4
meas tran x4_start_2 find x4 at=135n
meas tran x4_end_2 find x4 at=160n
meas tran x4_start_4 find x4 at=235n
meas tran x4_end_4 find x4 at=260n
let step_fall = x4_end_2 - x4_start_2
let step_rise = x4_end_4 - x4_start_4
let level = x4_start_2 + 0.2*step_fall
meas tran t20_fall4 when x4=$&level fall=last from=135n to=160n
let level = x4_start_2 + 0.8*step_fall
meas tran t80_fall4 when x4=$&level fall=last from=135n to=160n
let level = x4_start_4 + 0.2*step_rise
meas tran t20_rise4 when x4=$&level rise=last from=235n to=260n
let level = x4_start_4 + 0.8*step_rise
meas tran t80_rise4 when x4=$&level rise=last from=235n to=260n
let slew_rise = 0.6*step_rise / (t80_rise4 - t20_rise4) / 1e6
let slew_fall = -0.6*step_fall / (t80_fall4 - t20_fall4) / 1e6
let slew = slew_rise
if slew_fall lt slew_rise
  let slew = slew_fall
end
set int4_slew_v_per_us = "$&slew"

* held states of both integrators, phase 2 at 355 ns and phase 1 at the end
foreach s 3 4
  meas tran xp_p2 find v(xp$s) at=355n
  meas tran xn_p2 find v(xn$s) at=355n
  meas tran sump_p2 find v(sump$s) at=355n
  meas tran sumn_p2 find v(sumn$s) at=355n
  meas tran cmc_p2 find v(cmc$s) at=355n
  let state = vector(10)
  let state[0] = xp_p2
  let state[1] = xn_p2
  let state[2] = sump_p2
  let state[3] = sumn_p2
  let state[4] = cmc_p2
  let state[5] = v(xp$s)[last]
  let state[6] = v(xn$s)[last]
  let state[7] = v(sump$s)[last]
  let state[8] = v(sumn$s)[last]
  let state[9] = v(cmc$s)[last]
  let state$s = state
end

* operating points and AC analyses with MODE high
alter @vmode[pwl] = [ 0 $vsup 1u $vsup ]

foreach phase 2 1

  * hold CLK high from time zero for the phase 1 operating point
  if $phase eq 1
    alter @vhold[pwl] = [ 0 $vsup 1u $vsup ]
    set first = 5
  else
    set first = 0
  end

  * offsets that reproduce the held states in the ties
  foreach s 3 4
    setplot $p_tran
    let held = state$s
    let first = $first
    let tie_p = held[first] - held[first + 2]
    let tie_n = held[first + 1] - held[first + 3]
    let tie_cm = held[first + 4] - 0.5*(held[first] + held[first + 1])
    let x_held$s = held[first] - held[first + 1]
    let cm_held$s = 0.5*(held[first] + held[first + 1])
    let tie_p$s = tie_p
    let tie_n$s = tie_n
    let tie_cm$s = tie_cm
    alter vtsp$s dc = $&tie_p
    alter vtsn$s dc = $&tie_n
    alter vtcm$s dc = $&tie_cm
  end
  echo "int3: phase $phase operating point from the held state"
  op

  * correct the offsets once for junction leakage through the ties
  foreach s 3 4
    let x_error = v(xp$s) - v(xn$s) - {$p_tran}.x_held$s
    let cm_error = 0.5*(v(xp$s) + v(xn$s)) - {$p_tran}.cm_held$s
    print x_error cm_error
    let tie_p = {$p_tran}.tie_p$s - 0.5*x_error
    let tie_n = {$p_tran}.tie_n$s + 0.5*x_error
    let tie_cm = {$p_tran}.tie_cm$s + cm_error
    alter vtsp$s dc = $&tie_p
    alter vtsn$s dc = $&tie_n
    alter vtcm$s dc = $&tie_cm
  end

  * resistance of int3's v2 charging path in phase 2, 50 uA through each switch
  * Each test current returns through its own switch, so the held state is not disturbed and the
  * corrected operating point serves for both.
  if $phase eq 2
    let vr_ref = v(xsc3.dac2p) - v(vrefp)
    let vr_top = v(xsc3.topp) - v(sump3)
    let vr_ref4 = v(xsc4.dacp) - v(vrefp)
    let vr_top4 = v(xsc4.topp) - v(sump4)
    set vr = ( $&vr_ref $&vr_top $&vr_ref4 $&vr_top4 )
    alter irc_ref dc = 50u
    alter irc_top dc = 50u
  end
  op
  if $phase eq 2
    let r_ref = (v(xsc3.dac2p) - v(vrefp) - $vr[1]) / 50u
    let r_top = (v(xsc3.topp) - v(sump3) - $vr[2]) / 50u
    let r_path = r_ref + r_top
    print r_ref r_top
    set r_path = "$&r_path"
    alter irc_ref dc = 0
    alter irc_top dc = 0
  end
  let x3_op = v(xp3) - v(xn3)
  let x4_op = v(xp4) - v(xn4)
  print x3_op x4_op

  * loop gains, voltage then current injection
  * Both integrators are excited at once, on the P side only. In a held phase neither reaches the
  * other's loop, and the differential and common-mode parts of each response are separated
  * below, which halves the number of AC runs.
  echo "int3: loop gains of int3 and int4, phase $phase"
  alter vprbp3 ac = 1
  alter vprbp4 ac = 1
  ac dec 20 100 10g
  set p_v = $curplot
  alter vprbp3 ac = 0
  alter vprbp4 ac = 0
  alter iprbp3 ac = 1
  alter iprbp4 ac = 1
  ac dec 20 100 10g
  set p_i = $curplot
  alter iprbp3 ac = 0
  alter iprbp4 ac = 0

  foreach s 3 4

    * combine as Tian, T = (Tv Ti - 1) / (Tv + Ti + 2)
    * The P-side injection of 1 is a differential one of 1 and a common-mode one of 0.5 a side.
    let tv = -({$p_v}.oap$s - {$p_v}.oan$s) / ({$p_v}.xp$s - {$p_v}.xn$s)
    let inet = -({$p_i}.vprbp{$s}#branch - {$p_i}.vprbn{$s}#branch)
    let ti = (1 - inet) / inet
    let t_d = (tv*ti - 1) / (tv + ti + 2)
    let tv = -({$p_v}.oap$s + {$p_v}.oan$s) / ({$p_v}.xp$s + {$p_v}.xn$s)
    let inet = -({$p_i}.vprbp{$s}#branch + {$p_i}.vprbn{$s}#branch)
    let ti = (1 - inet) / inet
    let t_c = (tv*ti - 1) / (tv + ti + 2)
    let t_d_db = db(t_d)
    let t_d_ph = 180/pi*cph(t_d)
    let t_c_db = db(t_c)
    let t_c_ph = 180/pi*cph(t_c)
    meas ac f_d when t_d_db=0 fall=1
    meas ac ph_d find t_d_ph at=$&f_d
    meas ac f_c when t_c_db=0 fall=1
    meas ac ph_c find t_c_ph at=$&f_c
    let pole = f_d/1e6
    let margin = 180 + ph_d
    let cm_pole = f_c/1e6
    let cm_margin = 180 + ph_c
    if $phase eq 2
      let gain = ({$p_v}.oap$s - {$p_v}.oan$s) / ({$p_v}.sump$s - {$p_v}.sumn$s)
      let gain_100 = db(gain[0])
      set gain_db_$s = "$&gain_100"
      set pole_mhz_$s = "$&pole"
      set pm_deg_$s = "$&margin"
      set cm_pole_mhz_$s = "$&cm_pole"
      set cm_pm_deg_$s = "$&cm_margin"
      if $s eq 3
        let cu = abs({$p_v}.vcu_meas#branch[80]) / (2*pi*{$p_v}.frequency[80])
        set cu_ff = "$&cu"
      end
    else
      set pole_p1_mhz_$s = "$&pole"
      set pm_p1_deg_$s = "$&margin"
      set cm_pole_p1_mhz_$s = "$&cm_pole"
      set cm_pm_p1_deg_$s = "$&cm_margin"
    end
  end

  * resistance of int4's DAC path in phase 2, in an operating point of its own
  * The loop gains above are taken without these test currents, so int4's figures stay as they
  * were without the check.
  if $phase eq 2
    alter irc_ref4 dc = 50u
    alter irc_top4 dc = 50u
    op
    let r_ref4 = (v(xsc4.dacp) - v(vrefp) - $vr[3]) / 50u
    let r_top4 = (v(xsc4.topp) - v(sump4) - $vr[4]) / 50u
    let r_path4 = r_ref4 + r_top4
    print r_ref4 r_top4
    set r_path4 = "$&r_path4"
    alter irc_ref4 dc = 0
    alter irc_top4 dc = 0
  end
end

* time constant of the v2 path, whose top-plate switch carries all 33 units
let rc = 1e-6 / (2*pi*$r_path*33*$cu_ff)
set rc_mhz = "$&rc"

* and of int4's DAC path, whose top-plate switch carries Cs4 and Cd4, 21 units
let rc = 1e-6 / (2*pi*$r_path4*21*$cu_ff)
set int4_rc_mhz = "$&rc"

* figures
echo "int3: v2 path $r_path Ohm, unit cap $cu_ff F, stage 2 supply $mode_on_ua uA with MODE high"
echo "int3: crossover $pole_p1_mhz_3 MHz in phase 1, CM crossover $cm_pole_mhz_3 MHz in phase 2 and $cm_pole_p1_mhz_3 MHz in phase 1"
echo "int4: DAC path $r_path4 Ohm"
echo "int4: crossover $pole_p1_mhz_4 MHz in phase 1, CM crossover $cm_pole_mhz_4 MHz in phase 2 and $cm_pole_p1_mhz_4 MHz in phase 1"
echo "c3 = $c3"
echo "b3 = $b3"
echo "a3 = $a3"
echo "c4 = $c4"
echo "a4 = $a4"
echo "gain_db = $gain_db_3"
echo "pole_mhz = $pole_mhz_3"
echo "pm_deg = $pm_deg_3"
echo "pm_p1_deg = $pm_p1_deg_3"
echo "cm_pm_deg = $cm_pm_deg_3"
echo "cm_pm_p1_deg = $cm_pm_p1_deg_3"
echo "int4_gain_db = $gain_db_4"
echo "int4_pole_mhz = $pole_mhz_4"
echo "int4_pm_deg = $pm_deg_4"
echo "int4_pm_p1_deg = $pm_p1_deg_4"
echo "int4_cm_pm_deg = $cm_pm_deg_4"
echo "int4_cm_pm_p1_deg = $cm_pm_p1_deg_4"
echo "slew_v_per_us = $slew_v_per_us"
echo "rc_mhz = $rc_mhz"
echo "int4_slew_v_per_us = $int4_slew_v_per_us"
echo "int4_rc_mhz = $int4_rc_mhz"
echo "mode_off_ua = $mode_off_ua"
rusage
.endc

.end
