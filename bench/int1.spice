Iglisma first integrator testbench
.include $ROOT/ip/int1.spice

* Allow 500 iterations for each operating point, because a held state at reltol 2e-5 fails with
* the default 100.
.options method=gear reltol=1e-4 itl1=500

* supply and bias current
* The clock generator and the int2 loads have supplies of their own, so i(vdd) is the bias
* block and the two int1 copies only.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddn vddn 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbp vbpc vbn vbnc bias

* references and VCM, 10 ohm to each integrator
vrefp_src vrefp_src 0 1.925
vrefn_src vrefn_src 0 1.075
vcm_src vcm_src 0 1.5
rrefp_d vrefp_src vrefp_d 10
rrefn_d vrefn_src vrefn_d 10
rcm_d vcm_src vcm_d 10
rrefp_l vrefp_src vrefp_l 10
rrefn_l vrefn_src vrefn_l 10
rcm_l vcm_src vcm_l 10
rrefp_nd vrefp_src vrefp_nd 10
rrefn_nd vrefn_src vrefn_nd 10
rcm_nd vcm_src vcm_nd 10
rrefp_nl vrefp_src vrefp_nl 10
rrefn_nl vrefn_src vrefn_nl 10
rcm_nl vcm_src vcm_nl 10

* clock through 50 ohm, twelve cycles and then phase 2 held
* CLK rises at 10 ns + 50 ns k, so phase 2 of cycle k runs from 35 ns + 50 ns k to 60 ns + 50 ns k.
* The control block turns the pulse around to hold phase 1.
vclk clk_src 0 PULSE(0 {vdd} 10n 0.5n 0.5n 24.5n 50n 12)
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
rinp_d inp_src inp_d 100
rinn_d inn_src inn_d 100
rinp_l inp_src inp_l 100
rinn_l inn_src inn_l 100

* integrator under test, loaded by int2
xdut vdd 0 inp_d inn_d vrefp_d vrefn_d vcm_d x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db
+ r1 r1b r0 r0b vbp vbpc vbn vbnc int1
xnext_d vddn 0 x1p x1n vrefp_nd vrefn_nd vcm_nd x2p_d x2n_d p1 p1b p1d p1db p2 p2b p2d p2db
+ r1 r1b r0 r0b vbp vbpc vbn vbnc int2

* copy of int1 built from its two cells, with a Tian probe in each output
* Each probe is a series source toward the network and a current source into the amplifier output.
* The copy gives the loop-gain figures. int1 itself gives the transient figures and the switch path.
* Both take the same input, so both end each transient at the same x1.
xloop_ota vdd 0 sumn_l sump_l oap oan cmc_l vbp vbpc vbn vbnc int1_ota
vprb_p outp_l oap dc 0 ac 0
vprb_n outn_l oan dc 0 ac 0
iprb_p 0 oap dc 0 ac 0
iprb_n 0 oan dc 0 ac 0
xloop_sc vdd 0 inp_l inn_l vrefp_l vrefn_l vcm_l outp_l outn_l sump_l sumn_l cmc_l
+ p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b vbn int1_sc
xnext_l vddn 0 outp_l outn_l vrefp_nl vrefn_nl vcm_nl x2p_l x2n_l p1 p1b p1d p1db p2 p2b p2d p2db
+ r1 r1b r0 r0b vbp vbpc vbn vbnc int2

* DC ties of int1
* The summing nodes and the CMFB node have no DC path. Each is tied through 1 GOhm to its
* output, offset by a source, so the operating point is defined without amplifying the error of an
* absolute tie. Before the transients the offsets put the outputs at about VCM. Before the AC
* analyses they are set from the end of the transient, which reproduces the held phase. The ties
* leak about 2e-5 of x1 a cycle, several times less than the finite gain, and their corner with Ci1
* is near 50 Hz. Note that the operating point does not converge at reltol 1e-5 or tighter.
vtsp_d x1p tsp_d 0
rtsp_d tsp_d xdut.sump 1g
vtsn_d x1n tsn_d 0
rtsn_d tsn_d xdut.sumn 1g
rtap_d x1p tavg_d 1g
rtan_d x1n tavg_d 1g
vtcm_d tcm_d tavg_d -0.55
rtcm_d tcm_d xdut.cmc 1g
vtsp_l outp_l tsp_l 0
rtsp_l tsp_l sump_l 1g
vtsn_l outn_l tsn_l 0
rtsn_l tsn_l sumn_l 1g
rtap_l outp_l tavg_l 1g
rtan_l outn_l tavg_l 1g
vtcm_l tcm_l tavg_l -0.55
rtcm_l tcm_l cmc_l 1g

* DC ties of the int2 loads
* These keep their transient offsets throughout. int1 sees only int2's sampling branch, whose
* load does not depend on where int2's own outputs sit.
rtsp_nd x2p_d xnext_d.sump 1g
rtsn_nd x2n_d xnext_d.sumn 1g
rtap_nd x2p_d tavg_nd 1g
rtan_nd x2n_d tavg_nd 1g
vtcm_nd tcm_nd tavg_nd -0.55
rtcm_nd tcm_nd xnext_d.cmc 1g
rtsp_nl x2p_l xnext_l.sump 1g
rtsn_nl x2n_l xnext_l.sumn 1g
rtap_nl x2p_l tavg_nl 1g
rtan_nl x2n_l tavg_nl 1g
vtcm_nl tcm_nl tavg_nl -0.55
rtcm_nl tcm_nl xnext_l.cmc 1g

* switch-path test currents, zero except in the resistance check
irc_refp vrefp_d xdut.xsc.botn dc 0
irc_refn vrefn_d xdut.xsc.botp dc 0
irc_sumn xdut.sumn xdut.xsc.topn dc 0
irc_sump xdut.sump xdut.xsc.topp dc 0

* four Cs1 units, measured for the rc figure
vcs_meas cs_meas 0 dc 0 ac 1
xcs_meas1 cs_meas 0 cap_cmim w=12.86u l=12.86u
xcs_meas2 cs_meas 0 cap_cmim w=12.86u l=12.86u
xcs_meas3 cs_meas 0 cap_cmim w=12.86u l=12.86u
xcs_meas4 cs_meas 0 cap_cmim w=12.86u l=12.86u

.save v(vdd) i(vdd) v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(xdut.cmc)
.save v(oap) v(oan) v(outp_l) v(outn_l) v(sump_l) v(sumn_l) v(cmc_l)
.save v(vrefp_d) v(vrefn_d) v(xdut.xsc.botn) v(xdut.xsc.botp) v(xdut.xsc.topn) v(xdut.xsc.topp)
.save i(vprb_p) i(vprb_n) i(vcs_meas) v(p1) v(p2) v(r1) v(r0)

.control
set num_threads=1

foreach phase 2 1

  * start each transient from ties that put the outputs at about VCM
  alter vtsp_d dc = 0
  alter vtsn_d dc = 0
  alter vtcm_d dc = -0.55
  alter vtsp_l dc = 0
  alter vtsn_l dc = 0
  alter vtcm_l dc = -0.55

  * run the steps with phase 2 held, or four cycles with phase 1 held
  * Inverting the clock leaves every edge in place and keeps CLK high after the last cycle.
  if $phase eq 2
    echo "int1: transient of twelve cycles with steps, phase 2 held at the end"
    tran 0.5n 670n
  else
    alter @vclk[pulse] = [ $vsup 0 35n 0.5n 0.5n 24.5n 50n 4 ]
    echo "int1: transient of four cycles, phase 1 held at the end"
    tran 0.5n 250n
  end
  set p_tran = $curplot
  let lines = vector(4)
  let lines[0] = v(p1)[0]
  let lines[1] = v(p2)[0]
  let lines[2] = v(r1)[0]
  let lines[3] = v(r0)[0]
  set lines = ( $&lines )
  echo "int1: clock lines at the start, P1 $lines[1] V, P2 $lines[2] V, R1 $lines[3] V, R0 $lines[4] V"
  let last = length(v(vdd)) - 1
  let supply = v(vdd)[last]
  set vsup = "$&supply"

  if $phase eq 2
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
    setplot $p_tran
  end

  * held state of int1 and of the copy at the end of the transient
  let held = vector(4)
  let held[0] = v(x1p)[last] - v(x1n)[last]
  let held[1] = 0.5*(v(x1p)[last] + v(x1n)[last])
  let held[2] = v(outp_l)[last] - v(outn_l)[last]
  let held[3] = 0.5*(v(outp_l)[last] + v(outn_l)[last])
  set held = ( $&held )

  * offsets that reproduce the held state in the ties
  let ties = vector(6)
  let ties[0] = v(x1p)[last] - v(xdut.sump)[last]
  let ties[1] = v(x1n)[last] - v(xdut.sumn)[last]
  let ties[2] = v(xdut.cmc)[last] - held[1]
  let ties[3] = v(outp_l)[last] - v(sump_l)[last]
  let ties[4] = v(outn_l)[last] - v(sumn_l)[last]
  let ties[5] = v(cmc_l)[last] - held[3]
  set ties = ( $&ties )
  echo "int1: phase $phase operating point from the held state"
  alter vtsp_d dc = $ties[1]
  alter vtsn_d dc = $ties[2]
  alter vtcm_d dc = $ties[3]
  alter vtsp_l dc = $ties[4]
  alter vtsn_l dc = $ties[5]
  alter vtcm_l dc = $ties[6]
  op

  * correct the offsets once for junction leakage through the ties
  * At ff_hot the leakage out of CMC drops tens of mV across its tie, which moves the output CM.
  let error = vector(4)
  let error[0] = v(x1p) - v(x1n) - $held[1]
  let error[1] = 0.5*(v(x1p) + v(x1n)) - $held[2]
  let error[2] = v(outp_l) - v(outn_l) - $held[3]
  let error[3] = 0.5*(v(outp_l) + v(outn_l)) - $held[4]
  print error
  let ties = vector(6)
  let ties[0] = $ties[1] - 0.5*error[0]
  let ties[1] = $ties[2] + 0.5*error[0]
  let ties[2] = $ties[3] + error[1]
  let ties[3] = $ties[4] - 0.5*error[2]
  let ties[4] = $ties[5] + 0.5*error[2]
  let ties[5] = $ties[6] + error[3]
  set ties = ( $&ties )
  alter vtsp_d dc = $ties[1]
  alter vtsn_d dc = $ties[2]
  alter vtcm_d dc = $ties[3]
  alter vtsp_l dc = $ties[4]
  alter vtsn_l dc = $ties[5]
  alter vtcm_l dc = $ties[6]
  op

  * errors of the operating point against the held state, in mV
  let x1_error_d = 1e3*(v(x1p) - v(x1n) - $held[1])
  let cm_error_d = 1e3*(0.5*(v(x1p) + v(x1n)) - $held[2])
  let x1_error = 1e3*(v(outp_l) - v(outn_l) - $held[3])
  let cm_error = 1e3*(0.5*(v(outp_l) + v(outn_l)) - $held[4])
  echo "int1: int1 itself sits $&x1_error_d mV in x1 and $&cm_error_d mV in CM from its held state"
  if $phase eq 2
    set x1_held_p2 = $held[3]
    set cm_held_p2 = $held[4]
    set x1_error_p2 = "$&x1_error"
    set cm_error_p2 = "$&cm_error"
  else
    set x1_held_p1 = $held[3]
    set cm_held_p1 = $held[4]
    set x1_error_p1 = "$&x1_error"
    set cm_error_p1 = "$&cm_error"
  end

  * resistance of the phase 2 charging path, 50 uA through each switch
  if $phase eq 2
    let supply_int1 = (-i(vdd) - 40u) / 2
    echo "int1: supply current $&supply_int1 A per integrator"
    let vr = vector(4)
    let vr[0] = v(xdut.xsc.botn) - v(vrefp_d)
    let vr[1] = v(xdut.xsc.botp) - v(vrefn_d)
    let vr[2] = v(xdut.xsc.topn) - v(xdut.sumn)
    let vr[3] = v(xdut.xsc.topp) - v(xdut.sump)
    set vr = ( $&vr )
    alter irc_refp dc = 50u
    alter irc_refn dc = 50u
    alter irc_sumn dc = 50u
    alter irc_sump dc = 50u
    op
    let r_refp = (v(xdut.xsc.botn) - v(vrefp_d) - $vr[1]) / 50u
    let r_refn = (v(xdut.xsc.botp) - v(vrefn_d) - $vr[2]) / 50u
    let r_sumn = (v(xdut.xsc.topn) - v(xdut.sumn) - $vr[3]) / 50u
    let r_sump = (v(xdut.xsc.topp) - v(xdut.sump) - $vr[4]) / 50u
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
  let tv = -({$p_vd}.oap - {$p_vd}.oan) / ({$p_vd}.outp_l - {$p_vd}.outn_l)
  let inet = -({$p_id}.vprb_p#branch - {$p_id}.vprb_n#branch) / 2
  let ti = (1 - inet) / inet
  let t_d = (tv*ti - 1) / (tv + ti + 2)
  let tv = -({$p_vc}.oap + {$p_vc}.oan) / ({$p_vc}.outp_l + {$p_vc}.outn_l)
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
    let gain = ({$p_vd}.oap - {$p_vd}.oan) / ({$p_vd}.sump_l - {$p_vd}.sumn_l)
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
.endc

.end
