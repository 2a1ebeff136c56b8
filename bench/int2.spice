Iglisma second integrator testbench
.include $ROOT/ip/int2.spice
.include $ROOT/ip/int3.spice

* Some held states need more than the default 100 iterations for their operating point.
.options method=gear reltol=1e-4 itl1=500

* supply and bias current
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbp vbpc vbn vbnc bias

* references and VCM, 10 ohm each
vrefp_src vrefp_src 0 1.925
vrefn_src vrefn_src 0 1.075
vcm_src vcm_src 0 1.5
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10

* clock through 50 ohm: eight cycles, phase 2 held, then phase 1 held
* CLK rises at 10 ns + 50 ns k. The second source raises CLK once more at 460 ns and holds it high.
vclk clk_src clk_hold PULSE(0 {vdd} 10n 0.5n 0.5n 24.5n 50n 8)
vhold clk_hold 0 PWL(0 0 460n 0 460.5n {vdd})
rclk clk_src clk 50

* DAC polarity, v = +1 while Q is high, changing 5 ns into phase 1
* v by cycle: - + - + + - + -
vq q_src 0 PWL(0 0 65n 0 65.3n {vdd} 115n {vdd} 115.3n 0 165n 0 165.3n {vdd} 265n {vdd} 265.3n 0
+ 315n 0 315.3n {vdd} 365n {vdd} 365.3n 0)
vqb qb_src 0 PWL(0 {vdd} 65n {vdd} 65.3n 0 115n 0 115.3n {vdd} 165n {vdd} 165.3n 0 265n 0 265.3n {vdd}
+ 315n {vdd} 315.3n 0 365n 0 365.3n {vdd})
rq q_src q 50
rqb qb_src qb 50
xclk vdd 0 clk q qb p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b clkgen

* guess the phase 2 levels of the clocks
* Without a guess the operating point fails. The same guess also serves the phase 1 hold.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0
.nodeset v(r1)=0 v(r1b)={vdd} v(r0)={vdd} v(r0b)=0

* x1 through 100 ohm a side
* x1 is 0 in cycles 0 to 3, +0.5 V in cycles 4 and 5, -0.5 V in cycles 6 and 7, then 0 again.
* With the DAC pattern above, x2 should step by -0.027, +0.427, -0.427 and +0.027 V in cycles 4 to 7.
vinp_src inp_src 0 PWL(0 1.5 200n 1.5 201n 1.75 300n 1.75 301n 1.25 400n 1.25 401n 1.5)
vinn_src inn_src 0 PWL(0 1.5 200n 1.5 201n 1.25 300n 1.25 301n 1.75 400n 1.75 401n 1.5)
rinp inp_src inp 100
rinn inn_src inn 100

* int2 built from its two cells, with a Tian probe in each output, loaded by the comparator
* Each probe is a series source toward the network and a current source into the amplifier output.
* The comparator's decisions are not used, so its hold latch gets no start state. An .ic on it
* makes the first operating point fail.
xota vdd 0 sumn sump oap oan cmc vbp vbpc vbn vbnc int2_ota
vprb_p x2p oap dc 0 ac 0
vprb_n x2n oan dc 0 ac 0
iprb_p 0 oap dc 0 ac 0
iprb_n 0 oan dc 0 ac 0
xsc vdd 0 inp inn vrefp vrefn vcm x2p x2n sump sumn cmc
+ p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b vbn int2_sc
xcmp vdd 0 x2p x2n p1 p1b vbn cq cqb comparator

* guess the held state of the integrator
.nodeset v(x2p)=1.5 v(x2n)=1.5 v(oap)=1.5 v(oan)=1.5 v(sump)=1.5 v(sumn)=1.5 v(cmc)=0.94
.nodeset v(xota.foldp)={vdd-0.43} v(xota.foldn)={vdd-0.43} v(xota.tail)=0.64
.nodeset v(xota.snkp)=0.4 v(xota.snkn)=0.4

* DC ties for the held phase
* The summing nodes and the CMFB node have no DC path. Each is tied through 1 GOhm to its
* output, offset by a source, so the operating point is defined without amplifying the error of an
* absolute tie. Before the transient the offsets put the outputs at about VCM; before the AC
* analyses they are set to the held state, which reproduces the held phase. The ties leak about
* 3e-5 of x2 a cycle, some twenty times less than the finite gain, and act only below about
* 1 kHz. Ties of 1 TOhm leave the operating point unsolvable.
vtsp x2p tsp 0
rtsp tsp sump 1g
vtsn x2n tsn 0
rtsn tsn sumn 1g
rtap x2p tavg 1g
rtan x2n tavg 1g
vtcm tcm tavg -0.55
rtcm tcm cmc 1g

* int3 in cascade mode, held in phase 1, as the load of x2
* The block below is in the circuit only with cascade = 1. The control section sets it and
* reloads the circuit before the last pair of loop gains, so the transient and every analysis
* before that pair run on exactly the circuit without int3. int3's x2 pins sit on x2p and x2n,
* and it shares the supply, bias and references as in stage 2.
.param cascade = 0
.if (cascade == 1)

* int3's cells with MODE high and phase 1 held
* P1, P1D and MODE sit at VDD, P2, P2D and every reference select at ground.
xota3 vdd 0 sumn3 sump3 xp3 xn3 cmc3 vbp vbpc vbn vbnc vdd int3_ota
xsc3 vdd 0 x2p x2n vrefp vrefn vcm xp3 xn3 sump3 sumn3 cmc3
+ vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vbn vdd int3_sc

* DC ties of int3, outputs near VCM
* The summing nodes follow the outputs and CMC sits 0.55 V below their mean, as in the int3
* testbench before its transient.
vtsp3 xp3 tsp3 0
rtsp3 tsp3 sump3 1g
vtsn3 xn3 tsn3 0
rtsn3 tsn3 sumn3 1g
rtap3 xp3 tavg3 1g
rtan3 xn3 tavg3 1g
vtcm3 tcm3 tavg3 -0.55
rtcm3 tcm3 cmc3 1g
.nodeset v(xp3)=1.5 v(xn3)=1.5 v(sump3)=1.5 v(sumn3)=1.5 v(cmc3)=0.94
.endif

* switch-path test currents, zero except in the resistance check
irc_refp vrefp xsc.dacn dc 0
irc_refn vrefn xsc.dacp dc 0
irc_sumn sumn xsc.topn dc 0
irc_sump sump xsc.topp dc 0

.save v(vdd) v(x2p) v(x2n) v(oap) v(oan) v(sump) v(sumn) v(cmc)
.save v(vrefp) v(vrefn) v(xsc.dacn) v(xsc.dacp) v(xsc.topn) v(xsc.topp)
.save i(vprb_p) i(vprb_n)

.control
set num_threads=1

* run the steps, hold phase 2, then hold phase 1
* The transient runs at reltol 1e-3. Its held states set the ties, and the operating points and
* AC analyses run at 1e-4. Each operating point starts with gmin stepping, because the plain
* Newton iteration from zero spends its 500 iterations and fails on every held state.
option reltol=1e-3
echo "int2: transient of eight cycles, phase 2 held from 410 ns, phase 1 from 461 ns"
tran 0.5n 510n
option reltol=1e-4 noopiter
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
set vsup = "$&supply"

* coefficients of the integrator, from cycles 4 to 7
let x2 = v(x2p) - v(x2n)
let dx2 = vector(8)
let k = 4
while k lt 8
  let t_start = 35n + 50n*k
  let t_end = 60n + 50n*k
  meas tran x2_start find x2 at=$&t_start
  meas tran x2_end find x2 at=$&t_end
  let dx2[k] = x2_end - x2_start
  let k = k + 1
end
print dx2
let coef = (dx2[4] + dx2[5] - dx2[6] - dx2[7]) / 2
set c2 = "$&coef"
let coef = (dx2[5] - dx2[4] + dx2[7] - dx2[6]) / (4*0.85)
set a2 = "$&coef"

* slope from 20% to 80% of the largest steps, cycles 5 and 6, after the feedthrough jump
* The last crossing of each level is taken, because the top plate's connection at the start
* of phase 2 kicks x2 the right way before the jump.
* A full-reference step is not in the stimulus. These steps of about 0.43 V put the full
* reference on Cd2 and 0.5 V on Cs2.
meas tran x2_start_5 find x2 at=285n
meas tran x2_end_5 find x2 at=310n
meas tran x2_start_6 find x2 at=335n
meas tran x2_end_6 find x2 at=360n
let step_rise = x2_end_5 - x2_start_5
let step_fall = x2_end_6 - x2_start_6
let level = x2_start_5 + 0.2*step_rise
meas tran t20_rise when x2=$&level rise=last from=285n to=310n
let level = x2_start_5 + 0.8*step_rise
meas tran t80_rise when x2=$&level rise=last from=285n to=310n
let level = x2_start_6 + 0.2*step_fall
meas tran t20_fall when x2=$&level fall=last from=335n to=360n
let level = x2_start_6 + 0.8*step_fall
meas tran t80_fall when x2=$&level fall=last from=335n to=360n
let slew_rise = 0.6*step_rise / (t80_rise - t20_rise) / 1e6
let slew_fall = -0.6*step_fall / (t80_fall - t20_fall) / 1e6
let slew = slew_rise
if slew_fall lt slew_rise
  let slew = slew_fall
end
set slew_v_per_us = "$&slew"

* held states, phase 2 at 455 ns and phase 1 at the end
meas tran x2p_p2 find v(x2p) at=455n
meas tran x2n_p2 find v(x2n) at=455n
meas tran sump_p2 find v(sump) at=455n
meas tran sumn_p2 find v(sumn) at=455n
meas tran cmc_p2 find v(cmc) at=455n
let state = vector(10)
let state[0] = x2p_p2
let state[1] = x2n_p2
let state[2] = sump_p2
let state[3] = sumn_p2
let state[4] = cmc_p2
let state[5] = v(x2p)[last]
let state[6] = v(x2n)[last]
let state[7] = v(sump)[last]
let state[8] = v(sumn)[last]
let state[9] = v(cmc)[last]
set state = ( $&state )

* The third pass holds phase 1 again with int3's x2 branch on x2p and x2n.
foreach phase 2 1 3

  * reload the circuit with int3's x2 branch
  * The reload drops every alter and the options set in this section, so they are set again. It
  * also starts ngspice's analysis time from zero, so the time up to here is printed first.
  set label = "phase $phase"
  if $phase eq 3
    set label = "phase 1 with the x2 branch of int3"
    rusage time
    alterparam cascade = 1
    reset
    option reltol=1e-4 noopiter
  end

  * hold CLK high from time zero for the phase 1 operating point
  if $phase eq 2
    set held = ( $state[1] $state[2] $state[3] $state[4] $state[5] )
  else
    alter @vhold[pwl] = [ 0 $vsup 1u $vsup ]
    set held = ( $state[6] $state[7] $state[8] $state[9] $state[10] )
  end

  * offsets that reproduce the held state in the ties
  let tie_p = $held[1] - $held[3]
  let tie_n = $held[2] - $held[4]
  let cm_held = 0.5*($held[1] + $held[2])
  let tie_cm = $held[5] - cm_held
  let x2_held = $held[1] - $held[2]
  set tie = ( $&tie_p $&tie_n $&tie_cm )
  set held = ( $&x2_held $&cm_held )
  print x2_held cm_held
  alter vtsp dc = $&tie_p
  alter vtsn dc = $&tie_n
  alter vtcm dc = $&tie_cm
  op

  * correct the offsets once for junction leakage through the ties
  * At ff_hot the leakage out of CMC drops some 35 mV across its tie, which moves the output CM.
  let x2_error = v(x2p) - v(x2n) - $held[1]
  let cm_error = 0.5*(v(x2p) + v(x2n)) - $held[2]
  let ties = vector(7)
  let ties[0] = $tie[1] - 0.5*x2_error
  let ties[1] = $tie[2] + 0.5*x2_error
  let ties[2] = $tie[3] + cm_error
  let ties[3] = ties[0] + 0.5
  let ties[4] = ties[1] - 0.5
  let ties[5] = ties[0] - 0.5
  let ties[6] = ties[1] + 0.5
  set ties = ( $&ties )
  print x2_error cm_error
  alter vtsp dc = $ties[1]
  alter vtsn dc = $ties[2]
  alter vtcm dc = $ties[3]
  op
  let x2_op = v(x2p) - v(x2n)
  let cm_op = 0.5*(v(x2p) + v(x2n))
  print x2_op cm_op

  * resistance of the phase 2 DAC path, 50 uA through each switch
  * v is -1 in the held phase, so VREFP drives the N side and VREFN the P side.
  if $phase eq 2
    let vr = vector(4)
    let vr[0] = v(xsc.dacn) - v(vrefp)
    let vr[1] = v(xsc.dacp) - v(vrefn)
    let vr[2] = v(xsc.topn) - v(sumn)
    let vr[3] = v(xsc.topp) - v(sump)
    set vr = ( $&vr )
    alter irc_refp dc = 50u
    alter irc_refn dc = 50u
    alter irc_sumn dc = 50u
    alter irc_sump dc = 50u
    op
    let r_refp = (v(xsc.dacn) - v(vrefp) - $vr[1]) / 50u
    let r_refn = (v(xsc.dacp) - v(vrefn) - $vr[2]) / 50u
    let r_sumn = (v(xsc.topn) - v(sumn) - $vr[3]) / 50u
    let r_sump = (v(xsc.topp) - v(sump) - $vr[4]) / 50u
    let r_path = r_refp + r_sumn
    if r_refn + r_sump gt r_path
      let r_path = r_refn + r_sump
    end
    print r_refp r_refn r_sumn r_sump r_path
    set r_path = "$&r_path"
    alter irc_refp dc = 0
    alter irc_refn dc = 0
    alter irc_sumn dc = 0
    alter irc_sump dc = 0
  end

  * differential loop, voltage then current injection
  echo "int2: differential loop gain, $label"
  alter vprb_p ac = 1
  alter vprb_n ac = -1
  ac dec 20 100 10g
  set p_voltage = $curplot
  alter vprb_p ac = 0
  alter vprb_n ac = 0
  alter iprb_p ac = 1
  alter iprb_n ac = -1
  ac dec 20 100 10g
  set p_current = $curplot
  alter iprb_p ac = 0
  alter iprb_n ac = 0

  * combine as Tian, T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -({$p_voltage}.oap - {$p_voltage}.oan) / ({$p_voltage}.x2p - {$p_voltage}.x2n)
  let inet = -({$p_current}.vprb_p#branch - {$p_current}.vprb_n#branch) / 2
  let ti = (1 - inet) / inet
  let t_dm = (tv*ti - 1) / (tv + ti + 2)
  let t_dm_db = db(t_dm)
  let t_dm_phase = 180/pi*cph(t_dm)
  meas ac cross_dm when t_dm_db=0 fall=1
  meas ac phase_dm find t_dm_phase at=$&cross_dm
  let pole = cross_dm/1e6
  let margin = 180 + phase_dm
  if $phase eq 2
    let gain = ({$p_voltage}.oap - {$p_voltage}.oan) / ({$p_voltage}.sump - {$p_voltage}.sumn)
    let gain_100 = db(gain[0])
    set gain_db = "$&gain_100"
    set pole_mhz = "$&pole"
    set pm_deg = "$&margin"
  end
  if $phase eq 1
    set pole_p1_mhz = "$&pole"
    set pm_p1_deg = "$&margin"
  end
  if $phase eq 3
    set pole_p1_cascade_mhz = "$&pole"
    set pm_p1_cascade_deg = "$&margin"
  end

  * common-mode loop, voltage then current injection
  echo "int2: common-mode loop gain, $label"
  alter vprb_p ac = 1
  alter vprb_n ac = 1
  ac dec 20 100 10g
  set p_voltage = $curplot
  alter vprb_p ac = 0
  alter vprb_n ac = 0
  alter iprb_p ac = 1
  alter iprb_n ac = 1
  ac dec 20 100 10g
  set p_current = $curplot
  alter iprb_p ac = 0
  alter iprb_n ac = 0

  * combine as Tian
  let tv = -({$p_voltage}.oap + {$p_voltage}.oan) / ({$p_voltage}.x2p + {$p_voltage}.x2n)
  let inet = -({$p_current}.vprb_p#branch + {$p_current}.vprb_n#branch) / 2
  let ti = (1 - inet) / inet
  let t_cm = (tv*ti - 1) / (tv + ti + 2)
  let t_cm_db = db(t_cm)
  let t_cm_phase = 180/pi*cph(t_cm)
  meas ac cross_cm when t_cm_db=0 fall=1
  meas ac phase_cm find t_cm_phase at=$&cross_cm
  let pole = cross_cm/1e6
  let margin = 180 + phase_cm
  if $phase eq 2
    set cm_pole_mhz = "$&pole"
    set cm_pm_deg = "$&margin"
  end
  if $phase eq 1
    set cm_pole_p1_mhz = "$&pole"
    set cm_pm_p1_deg = "$&margin"
  end
  if $phase eq 3
    set cm_pole_p1_cascade_mhz = "$&pole"
    set cm_pm_p1_cascade_deg = "$&margin"
  end

  * gain with x2 held at +1 V and at -1 V
  if $phase eq 2
    echo "int2: gain at the ends of the output range"
    alter vprb_p ac = 1
    alter vprb_n ac = -1
    alter vtsp dc = $ties[4]
    alter vtsn dc = $ties[5]
    op
    let x2_high = v(x2p) - v(x2n)
    print x2_high
    ac lin 1 100 100
    set p_high = $curplot
    alter vtsp dc = $ties[6]
    alter vtsn dc = $ties[7]
    op
    let x2_low = v(x2p) - v(x2n)
    print x2_low
    ac lin 1 100 100
    let gain_low = db((v(oap) - v(oan)) / (v(sump) - v(sumn)))
    let gain_high = db(({$p_high}.oap - {$p_high}.oan) / ({$p_high}.sump - {$p_high}.sumn))
    print gain_high gain_low
    let gain_range = min(gain_low, gain_high)
    set gain_1v_db = "$&gain_range"
    alter vprb_p ac = 0
    alter vprb_n ac = 0
  end
end

* time constant of the DAC path, whose top-plate switch carries Cs2 and Cd2
* The capacitance is read from the P side's own ten units, because a measuring capacitor in the
* netlist would move the transient and every figure above by its rounding.
let cs = @c.xsc.xcs_p1.c1[capacitance] + @c.xsc.xcs_p2.c1[capacitance]
let cs = cs + @c.xsc.xcs_p3.c1[capacitance] + @c.xsc.xcs_p4.c1[capacitance]
let cs = cs + @c.xsc.xcs_p5.c1[capacitance] + @c.xsc.xcs_p6.c1[capacitance]
let cd = @c.xsc.xcd_p1.c1[capacitance] + @c.xsc.xcd_p2.c1[capacitance]
let cd = cd + @c.xsc.xcd_p3.c1[capacitance] + @c.xsc.xcd_p4.c1[capacitance]
let c_path = cs + cd
let rc = 1e-6 / (2*pi*$r_path*c_path)
set rc_mhz = "$&rc"
set c_path = "$&c_path"

* figures
echo "int2: DAC path $r_path Ohm, Cs2 and Cd2 $c_path F"
echo "int2: crossover $pole_p1_mhz MHz in phase 1, CM crossover $cm_pole_mhz MHz in phase 2 and $cm_pole_p1_mhz MHz in phase 1"
echo "int2: crossover $pole_p1_cascade_mhz MHz and CM crossover $cm_pole_p1_cascade_mhz MHz in phase 1 with the x2 branch of int3"
echo "c2 = $c2"
echo "a2 = $a2"
echo "gain_db = $gain_db"
echo "gain_1v_db = $gain_1v_db"
echo "pole_mhz = $pole_mhz"
echo "pm_deg = $pm_deg"
echo "cm_pm_deg = $cm_pm_deg"
echo "pm_p1_deg = $pm_p1_deg"
echo "cm_pm_p1_deg = $cm_pm_p1_deg"
echo "pm_p1_cascade_deg = $pm_p1_cascade_deg"
echo "cm_pm_p1_cascade_deg = $cm_pm_p1_cascade_deg"
echo "slew_v_per_us = $slew_v_per_us"
echo "rc_mhz = $rc_mhz"
rusage
.endc

.end
