Iglisma first integrator testbench
.include $ROOT/ip/int2.spice

* Allow 500 iterations for each operating point, because a held state at reltol 2e-5 fails with
* the default 100.
.options method=gear reltol=1e-4 itl1=500

* supply and bias current
* The clock generator and the int2 load have supplies of their own, so i(vdd) is the bias
* block and int1 only.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddn vddn 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbp vbpc vbn vbnc bias

* references and VCM, 10 ohm to each integrator
vrefp_src vrefp_src 0 1.925
vrefn_src vrefn_src 0 1.075
vcm_src vcm_src 0 1.5
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10
rrefp_n vrefp_src vrefp_n 10
rrefn_n vrefn_src vrefn_n 10
rcm_n vcm_src vcm_n 10

* clock through 50 ohm: twelve cycles, phase 2 held, then phase 1 held
* CLK rises at 10 ns + 50 ns k, so phase 2 of cycle k runs from 35 ns + 50 ns k to 60 ns + 50 ns k.
* The second source raises CLK once more at 660 ns and holds it high.
vclk clk_src clk_hold PULSE(0 {vdd} 10n 0.5n 0.5n 24.5n 50n 12)
vhold clk_hold 0 PWL(0 0 660n 0 660.5n {vdd})
rclk clk_src clk 50

* DAC polarity, v = +1 while Q is high, changing 5 ns into phase 1
* v by cycle: + - + - | - + + - - + + -
vq q_src 0 PWL(0 0 15n 0 15.3n {vdd} 65n {vdd} 65.3n 0 115n 0 115.3n {vdd} 165n {vdd} 165.3n 0
+ 265n 0 265.3n {vdd} 365n {vdd} 365.3n 0 465n 0 465.3n {vdd} 565n {vdd} 565.3n 0)
vqb qb_src 0 PWL(0 {vdd} 15n {vdd} 15.3n 0 65n 0 65.3n {vdd} 115n {vdd} 115.3n 0 165n 0 165.3n {vdd}
+ 265n {vdd} 265.3n 0 365n 0 365.3n {vdd} 465n {vdd} 465.3n 0 565n 0 565.3n {vdd})
rq q_src q 50
rqb qb_src qb 50
xclk vddc 0 clk q qb p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b clkgen

* guess the phase 2 levels of the clocks
* Without a guess the operating point fails. The same guess also serves the phase 1 hold.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0
.nodeset v(r1)=0 v(r1b)={vdd} v(r0)={vdd} v(r0b)=0

* input through 100 ohm a side
* Cycles 0 to 3 sample zero against v = + - + -, so x1 ends them where it started. Cycles 4 to 11
* sample steps u - v Vref of +0.25, -0.25, -0.85, +0.85, +1.45, -1.45, -1.7 and +1.7 V, each pair
* leaving x1 where it started.
vinp_src inp_src 0 PWL(0 1.5 200n 1.5 201n 1.2 250n 1.2 251n 1.8 300n 1.8
+ 301n 1.5 400n 1.5 401n 1.8 450n 1.8 451n 1.2 500n 1.2 501n 1.075 550n 1.075 551n 1.925)
vinn_src inn_src 0 PWL(0 1.5 200n 1.5 201n 1.8 250n 1.8 251n 1.2 300n 1.2
+ 301n 1.5 400n 1.5 401n 1.2 450n 1.2 451n 1.8 500n 1.8 501n 1.925 550n 1.925 551n 1.075)
rinp inp_src inp 100
rinn inn_src inn 100

* int1 built from its two cells, with a Tian probe in each output, loaded by int2
* Each probe is a series source toward the network and a current source into the amplifier output.
xota vdd 0 sumn sump oap oan cmc vbp vbpc vbn vbnc int1_ota
vprb_p x1p oap dc 0 ac 0
vprb_n x1n oan dc 0 ac 0
iprb_p 0 oap dc 0 ac 0
iprb_n 0 oan dc 0 ac 0
xsc vdd 0 inp inn vrefp vrefn vcm x1p x1n sump sumn cmc
+ p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b vbn int1_sc
xnext vddn 0 x1p x1n vrefp_n vrefn_n vcm_n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db
+ r1 r1b r0 r0b vbp vbpc vbn vbnc int2

* DC ties of int1
* The summing nodes and the CMFB node have no DC path. Each is tied through 1 GOhm to its
* output, offset by a source, so the operating point is defined without amplifying the error of an
* absolute tie. Before the transient the offsets put the outputs at about VCM. Before the AC
* analyses they are set from the held state, which reproduces the held phase. The ties leak about
* 2e-5 of x1 a cycle, several times less than the finite gain, and their corner with Ci1 is near
* 50 Hz. Note that the operating point does not converge at reltol 1e-5 or tighter.
vtsp x1p tsp 0
rtsp tsp sump 1g
vtsn x1n tsn 0
rtsn tsn sumn 1g
rtap x1p tavg 1g
rtan x1n tavg 1g
vtcm tcm tavg -0.55
rtcm tcm cmc 1g

* DC ties of the int2 load
* These keep their transient offsets throughout. int1 sees only int2's sampling branch, whose
* load does not depend on where int2's own outputs sit.
rtsp_n x2p xnext.sump 1g
rtsn_n x2n xnext.sumn 1g
rtap_n x2p tavg_n 1g
rtan_n x2n tavg_n 1g
vtcm_n tcm_n tavg_n -0.55
rtcm_n tcm_n xnext.cmc 1g

* switch-path test currents, zero except in the resistance check
irc_refp vrefp xsc.botn dc 0
irc_refn vrefn xsc.botp dc 0
irc_sumn sumn xsc.topn dc 0
irc_sump sump xsc.topp dc 0

* four Cs1 units, measured for the rc figure
vcs_meas cs_meas 0 dc 0 ac 1
xcs_meas1 cs_meas 0 cap_cmim w=12.86u l=12.86u
xcs_meas2 cs_meas 0 cap_cmim w=12.86u l=12.86u
xcs_meas3 cs_meas 0 cap_cmim w=12.86u l=12.86u
xcs_meas4 cs_meas 0 cap_cmim w=12.86u l=12.86u

.save v(vdd) i(vdd) v(x1p) v(x1n) v(sump) v(sumn) v(cmc) v(oap) v(oan)
.save v(vrefp) v(vrefn) v(xsc.botn) v(xsc.botp) v(xsc.topn) v(xsc.topp)
.save i(vprb_p) i(vprb_n) i(vcs_meas) v(p1) v(p2) v(r1) v(r0)

.control
set num_threads=1

* run the steps, hold phase 2, then hold phase 1
* The transient runs at reltol 1e-3. Its held states set the ties, and the operating points and
* AC analyses run at 1e-4. Each operating point starts with gmin stepping, because the plain
* Newton iteration from zero spends its 500 iterations and fails on every held state.
option reltol=1e-3
echo "int1: transient of twelve cycles with steps, phase 2 held from 610 ns, phase 1 from 661 ns"
tran 0.5n 720n
option reltol=1e-4 noopiter
set p_tran = $curplot
let lines = vector(4)
let lines[0] = v(p1)[0]
let lines[1] = v(p2)[0]
let lines[2] = v(r1)[0]
let lines[3] = v(r0)[0]
set lines = ( $&lines )
echo "int1: clock lines at the start, P1 $lines[1] V, P2 $lines[2] V, R1 $lines[3] V, R0 $lines[4] V"
let x1 = v(x1p) - v(x1n)

* slope from 20% to 80% of the settled 1.7 V steps, after the feedthrough jump
meas tran x1_start_10 find x1 at=535n
meas tran x1_end_10 find x1 at=560n
meas tran x1_start_11 find x1 at=585n
meas tran x1_end_11 find x1 at=610n
let step_fall = x1_end_10 - x1_start_10
let step_rise = x1_end_11 - x1_start_11
let level = x1_start_10 + 0.2*step_fall
meas tran t20_fall when x1=$&level fall=1 from=535n to=560n
let level = x1_start_10 + 0.8*step_fall
meas tran t80_fall when x1=$&level fall=1 from=535n to=560n
let level = x1_start_11 + 0.2*step_rise
meas tran t20_rise when x1=$&level rise=1 from=585n to=610n
let level = x1_start_11 + 0.8*step_rise
meas tran t80_rise when x1=$&level rise=1 from=585n to=610n
let slew_fall = -0.6*step_fall / (t80_fall - t20_fall) / 1e6
let slew_rise = 0.6*step_rise / (t80_rise - t20_rise) / 1e6
let slew = slew_rise
if slew_fall lt slew_rise
  let slew = slew_fall
end
set slew_v_per_us = "$&slew"

* x1 at the start and end of each phase 2, on the 0.5 ns grid
linearize x1
let x1_start = vector(12)
let x1_end = vector(12)
let k = 4
while k lt 12
  let x1_start[k] = x1[70 + 100*k]
  let x1_end[k] = x1[120 + 100*k]
  let k = k + 1
end
let dx1 = x1_end - x1_start
print dx1

* transferred fraction of each step, from the pair of opposite steps
let frac = (dx1[4] - dx1[5]) / (2*0.25/3)
set transfer_025 = "$&frac"
let frac = (dx1[7] - dx1[6]) / (2*0.85/3)
set transfer_085 = "$&frac"
let frac = (dx1[8] - dx1[9]) / (2*1.45/3)
set transfer_145 = "$&frac"
let frac = (dx1[11] - dx1[10]) / (2*1.7/3)
set transfer_170 = "$&frac"

* change of x1 in the phase 1 after each phase 2, signed by that cycle's v
* x1 moves while the DAC switches open and phase 1 begins, against the DAC's last step and by
* about the same amount whatever the input. Each pair of opposite steps above has the same v
* before it, so the transfer fractions do not see it.
let sign = vector(11)
let sign[0] = 1
let sign[1] = -1
let sign[2] = 1
let sign[3] = -1
let sign[4] = -1
let sign[5] = 1
let sign[6] = 1
let sign[7] = -1
let sign[8] = -1
let sign[9] = 1
let sign[10] = 1
let kick = 0
let k = 0
while k lt 11
  let kick = kick + sign[k]*(x1[170 + 100*k] - x1[120 + 100*k])
  let k = k + 1
end
let kick = 1e3*kick/11
set kick_mv = "$&kick"
setplot $p_tran

* held states, phase 2 at 655 ns and phase 1 at the end
let lastp1 = length(v(vdd)) - 1
meas tran x1p_p2 find v(x1p) at=655n
meas tran x1n_p2 find v(x1n) at=655n
meas tran sump_p2 find v(sump) at=655n
meas tran sumn_p2 find v(sumn) at=655n
meas tran cmc_p2 find v(cmc) at=655n
meas tran idd_p2 find i(vdd) at=655n
let state = vector(10)
let state[0] = x1p_p2
let state[1] = x1n_p2
let state[2] = sump_p2
let state[3] = sumn_p2
let state[4] = cmc_p2
let state[5] = v(x1p)[lastp1]
let state[6] = v(x1n)[lastp1]
let state[7] = v(sump)[lastp1]
let state[8] = v(sumn)[lastp1]
let state[9] = v(cmc)[lastp1]
set state = ( $&state )
let supply = v(vdd)[lastp1]
set vsup = "$&supply"
let supply_int1 = -idd_p2 - 40u
echo "int1: supply current $&supply_int1 A with phase 2 held"

foreach phase 2 1

  * held state of int1 for this phase
  let held = vector(5)
  if $phase eq 2
    let held[0] = $state[1]
    let held[1] = $state[2]
    let held[2] = $state[3]
    let held[3] = $state[4]
    let held[4] = $state[5]
  else
    let held[0] = $state[6]
    let held[1] = $state[7]
    let held[2] = $state[8]
    let held[3] = $state[9]
    let held[4] = $state[10]
  end

  * hold CLK high from time zero for the phase 1 operating point
  if $phase eq 1
    alter @vhold[pwl] = [ 0 $vsup 1u $vsup ]
  end

  * offsets that reproduce the held state in the ties
  let ties = vector(3)
  let ties[0] = held[0] - held[2]
  let ties[1] = held[1] - held[3]
  let ties[2] = held[4] - 0.5*(held[0] + held[1])
  let x1_held = held[0] - held[1]
  let cm_held = 0.5*(held[0] + held[1])
  set x1_held = "$&x1_held"
  set cm_held = "$&cm_held"
  set ties = ( $&ties )
  echo "int1: phase $phase operating point from the held state"
  alter vtsp dc = $ties[1]
  alter vtsn dc = $ties[2]
  alter vtcm dc = $ties[3]
  op

  * correct the offsets once for junction leakage through the ties
  * At ff_hot the leakage out of CMC drops tens of mV across its tie, which moves the output CM.
  let x1_error = v(x1p) - v(x1n) - $x1_held
  let cm_error = 0.5*(v(x1p) + v(x1n)) - $cm_held
  print x1_error cm_error
  let ties = vector(3)
  let ties[0] = $ties[1] - 0.5*x1_error
  let ties[1] = $ties[2] + 0.5*x1_error
  let ties[2] = $ties[3] + cm_error
  set ties = ( $&ties )
  alter vtsp dc = $ties[1]
  alter vtsn dc = $ties[2]
  alter vtcm dc = $ties[3]
  op

  * errors of the operating point against the held state, in mV
  let x1_error = 1e3*(v(x1p) - v(x1n) - $x1_held)
  let cm_error = 1e3*(0.5*(v(x1p) + v(x1n)) - $cm_held)
  if $phase eq 2
    set x1_held_p2 = $x1_held
    set cm_held_p2 = $cm_held
    set x1_error_p2 = "$&x1_error"
    set cm_error_p2 = "$&cm_error"
  else
    set x1_held_p1 = $x1_held
    set cm_held_p1 = $cm_held
    set x1_error_p1 = "$&x1_error"
    set cm_error_p1 = "$&cm_error"
  end

  * resistance of the phase 2 charging path, 50 uA through each switch
  if $phase eq 2
    let vr = vector(4)
    let vr[0] = v(xsc.botn) - v(vrefp)
    let vr[1] = v(xsc.botp) - v(vrefn)
    let vr[2] = v(xsc.topn) - v(sumn)
    let vr[3] = v(xsc.topp) - v(sump)
    set vr = ( $&vr )
    alter irc_refp dc = 50u
    alter irc_refn dc = 50u
    alter irc_sumn dc = 50u
    alter irc_sump dc = 50u
    op
      let r_refp = (v(xsc.botn) - v(vrefp) - $vr[1]) / 50u
    let r_refn = (v(xsc.botp) - v(vrefn) - $vr[2]) / 50u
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

  * differential and common-mode loops, voltage then current injection
  echo "int1: phase $phase loop gains"
  alter vprb_p ac = 1
  alter vprb_n ac = -1
  ac dec 20 100 10g
  set p_vd = $curplot
  alter vprb_p ac = 0
  alter vprb_n ac = 0
  alter iprb_p ac = 1
  alter iprb_n ac = -1
  ac dec 20 100 10g
  set p_id = $curplot
  alter iprb_p ac = 0
  alter iprb_n ac = 0
  alter vprb_p ac = 1
  alter vprb_n ac = 1
  ac dec 20 100 10g
  set p_vc = $curplot
  alter vprb_p ac = 0
  alter vprb_n ac = 0
  alter iprb_p ac = 1
  alter iprb_n ac = 1
  ac dec 20 100 10g
  set p_ic = $curplot
  alter iprb_p ac = 0
  alter iprb_n ac = 0

  * combine as Tian, T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -({$p_vd}.oap - {$p_vd}.oan) / ({$p_vd}.x1p - {$p_vd}.x1n)
  let inet = -({$p_id}.vprb_p#branch - {$p_id}.vprb_n#branch) / 2
  let ti = (1 - inet) / inet
  let t_d = (tv*ti - 1) / (tv + ti + 2)
  let tv = -({$p_vc}.oap + {$p_vc}.oan) / ({$p_vc}.x1p + {$p_vc}.x1n)
  let inet = -({$p_ic}.vprb_p#branch + {$p_ic}.vprb_n#branch) / 2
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
  let pole = f_d / 1e6
  let margin = 180 + ph_d
  let cm_pole = f_c / 1e6
  let cm_margin = 180 + ph_c
  if $phase eq 2
    let gain = ({$p_vd}.oap - {$p_vd}.oan) / ({$p_vd}.sump - {$p_vd}.sumn)
    let gain_100 = db(gain[0])
    set gain_db = "$&gain_100"
    set pole_mhz = "$&pole"
    set pm_deg = "$&margin"
    set cm_pole_mhz = "$&cm_pole"
    set cm_pm_deg = "$&cm_margin"
    let cs1 = abs({$p_vd}.vcs_meas#branch[80]) / (2*pi*{$p_vd}.frequency[80])
    let rc = 1e-6 / (2*pi*$r_path*cs1)
    set rc_mhz = "$&rc"
    set cs1_pf = "$&cs1"
  else
    set pole_p1_mhz = "$&pole"
    set pm_p1_deg = "$&margin"
    set cm_pole_p1_mhz = "$&cm_pole"
    set cm_pm_p1_deg = "$&cm_margin"
  end
end

* figures
echo "int1: switch path $r_path Ohm, Cs1 $cs1_pf F"
echo "int1: CM crossover $cm_pole_mhz MHz in phase 2, $cm_pole_p1_mhz MHz in phase 1, crossover $pole_p1_mhz MHz in phase 1"
echo "x1_held_p2 = $x1_held_p2"
echo "cm_held_p2 = $cm_held_p2"
echo "x1_error_p2_mv = $x1_error_p2"
echo "cm_error_p2_mv = $cm_error_p2"
echo "x1_held_p1 = $x1_held_p1"
echo "cm_held_p1 = $cm_held_p1"
echo "x1_error_p1_mv = $x1_error_p1"
echo "cm_error_p1_mv = $cm_error_p1"
echo "gain_db = $gain_db"
echo "pole_mhz = $pole_mhz"
echo "pm_deg = $pm_deg"
echo "cm_pm_deg = $cm_pm_deg"
echo "pm_p1_deg = $pm_p1_deg"
echo "cm_pm_p1_deg = $cm_pm_p1_deg"
echo "slew_v_per_us = $slew_v_per_us"
echo "rc_mhz = $rc_mhz"
echo "transfer_025 = $transfer_025"
echo "transfer_085 = $transfer_085"
echo "transfer_145 = $transfer_145"
echo "transfer_170 = $transfer_170"
echo "kick_mv = $kick_mv"
.endc

.end
