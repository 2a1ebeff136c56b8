Clock generator testbench

* ramp the supply
vsup vdd 0 PWL(0 0 20n {vdd})
vss vss 0 0

* drive the clock through 50 ohm (rising at 25 ns, then every 50 ns)
vclk clk_src 0 PULSE(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 50

* drive Q and QB as the comparator's latch does, 5 ns into phase 1, alternating
vq q_src 0 PULSE(0 {vdd} 30n 0.5n 0.5n 49.5n 100n)
vqb qb_src 0 PULSE({vdd} 0 30n 0.5n 0.5n 49.5n 100n)
rq q_src q 50
rqb qb_src qb 50

* place the clock generator
Xdut vdd vss clk q qb p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b clkgen

* load the outputs in place of the switch gates
cl_p1 p1 0 0.5p
cl_p1b p1b 0 0.5p
cl_p1d p1d 0 0.5p
cl_p1db p1db 0 0.5p
cl_p2 p2 0 0.5p
cl_p2b p2b 0 0.5p
cl_p2d p2d 0 0.5p
cl_p2db p2db 0 0.5p
cl_r1 r1 0 0.3p
cl_r1b r1b 0 0.3p
cl_r0 r0 0 0.3p
cl_r0b r0b 0 0.3p

* stage 2's gated drivers on their own supply, enabled, with stage 2's lighter loads
vsup2 vdd2 0 PWL(0 0 20n {vdd})
Xs2_p1 vdd2 vss p1 vdd2 p1s p1sb clkgen_drive size=0.4
Xs2_p1d vdd2 vss p1d vdd2 p1ds p1dsb clkgen_drive size=0.4
Xs2_p2 vdd2 vss p2 vdd2 p2s p2sb clkgen_drive size=0.4
Xs2_p2d vdd2 vss p2d vdd2 p2ds p2dsb clkgen_drive size=0.4
Xs2_r1 vdd2 vss p2d q r12 r12b clkgen_drive size=0.4
Xs2_r0 vdd2 vss p2d qb r02 r02b clkgen_drive size=0.4
cl_p1s p1s 0 0.15p
cl_p1sb p1sb 0 0.15p
cl_p1ds p1ds 0 0.15p
cl_p1dsb p1dsb 0 0.15p
cl_p2s p2s 0 0.15p
cl_p2sb p2sb 0 0.15p
cl_p2ds p2ds 0 0.15p
cl_p2dsb p2dsb 0 0.15p
cl_r12 r12 0 0.1p
cl_r12b r12b 0 0.1p
cl_r02 r02 0 0.1p
cl_r02b r02b 0 0.1p

.option method=gear reltol=1e-4

* save only what is measured
.save v(vdd) v(clk) v(q) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(r1) v(r1b) v(r0) v(r0b) i(vsup)
.save v(p1s) v(p1ds) v(p2s) v(p2ds) v(r12) v(r02)

* Intermediate measures go to measures.txt in the run folder, so that only the figures
* below reach the log.
.control
set num_threads=1
echo "clkgen: running 11 clock cycles from a supply ramp"
tran 50p 560n
echo "clkgen: transient done, measuring cycles 2 to 9"

* take thresholds from the settled supply
meas tran vrail find v(vdd) at=500n >> measures.txt
let vmid = 0.5 * vrail
let vlow = 0.1 * vrail
let vhigh = 0.9 * vrail

* form the envelope of each phase, high while any of its signals is high
let ph1 = 0.5 * (v(p1) + v(p1d) + abs(v(p1) - v(p1d)))
let ph2a = 0.5 * (v(p2) + v(p2d) + abs(v(p2) - v(p2d)))
let ph2b = 0.5 * (v(r1) + v(r0) + abs(v(r1) - v(r0)))
let ph2 = 0.5 * (ph2a + ph2b + abs(ph2a - ph2b))
let ph1s = 0.5 * (v(p1s) + v(p1ds) + abs(v(p1s) - v(p1ds)))
let ph2sa = 0.5 * (v(p2s) + v(p2ds) + abs(v(p2s) - v(p2ds)))
let ph2sb = 0.5 * (v(r12) + v(r02) + abs(v(r12) - v(r02)))
let ph2s = 0.5 * (ph2sa + ph2sb + abs(ph2sa - ph2sb))

* start the worst cases
let nonoverlap = 1
let nonoverlap2 = 1
let x2_margin = 1
let pd_delay = 1
let edge = 0
let skew = 0
let r_errors = 0
let cycles = 0

* measure each clock cycle (CLK rises at tr and falls at tf)
let k = 2
while k le 9
  let tr = 25n + k * 50n
  let tf = tr + 25n
  let tend = tr + 50n

  * check the gap from phase 2 to phase 1
  meas tran ph2_fall when ph2=$&vmid fall=1 from=$&tr to=$&tf >> measures.txt
  meas tran ph1_rise when ph1=$&vmid rise=1 from=$&tr to=$&tf >> measures.txt
  let gap = ph1_rise - ph2_fall
  if gap lt nonoverlap
    let nonoverlap = gap
  end

  * check the gap from phase 1 to phase 2
  meas tran ph1_fall when ph1=$&vmid fall=1 from=$&tf to=$&tend >> measures.txt
  meas tran ph2_rise when ph2=$&vmid rise=1 from=$&tf to=$&tend >> measures.txt
  let gap = ph2_rise - ph1_fall
  if gap lt nonoverlap
    let nonoverlap = gap
  end

  * check stage 2's gaps, and that int3 has sampled x2 before stage 1's phase 2 moves it
  meas tran ph2s_fall when ph2s=$&vmid fall=1 from=$&tr to=$&tf >> measures.txt
  meas tran ph1s_rise when ph1s=$&vmid rise=1 from=$&tr to=$&tf >> measures.txt
  meas tran ph1s_fall when ph1s=$&vmid fall=1 from=$&tf to=$&tend >> measures.txt
  meas tran ph2s_rise when ph2s=$&vmid rise=1 from=$&tf to=$&tend >> measures.txt
  let gap = ph1s_rise - ph2s_fall
  if gap lt nonoverlap2
    let nonoverlap2 = gap
  end
  let gap = ph2s_rise - ph1s_fall
  if gap lt nonoverlap2
    let nonoverlap2 = gap
  end
  meas tran p1ds_fall when v(p1ds)=$&vmid fall=1 from=$&tf to=$&tend >> measures.txt
  meas tran p2_rise when v(p2)=$&vmid rise=1 from=$&tf to=$&tend >> measures.txt
  let gap = p2_rise - p1ds_fall
  if gap lt x2_margin
    let x2_margin = gap
  end

  * check the delayed phases
  meas tran p1_fall when v(p1)=$&vmid fall=1 from=$&tf to=$&tend >> measures.txt
  meas tran p1d_fall when v(p1d)=$&vmid fall=1 from=$&tf to=$&tend >> measures.txt
  meas tran p2_fall when v(p2)=$&vmid fall=1 from=$&tr to=$&tf >> measures.txt
  meas tran p2d_fall when v(p2d)=$&vmid fall=1 from=$&tr to=$&tf >> measures.txt
  let delay1 = p1d_fall - p1_fall
  let delay2 = p2d_fall - p2_fall
  if delay1 lt pd_delay
    let pd_delay = delay1
  end
  if delay2 lt pd_delay
    let pd_delay = delay2
  end

  * check the reference select mid-phase
  let t1mid = tr + 12.5n
  let t2mid = tf + 12.5n
  meas tran q_mid find v(q) at=$&t2mid >> measures.txt
  meas tran p2d_mid find v(p2d) at=$&t2mid >> measures.txt
  meas tran r1_mid find v(r1) at=$&t2mid >> measures.txt
  meas tran r0_mid find v(r0) at=$&t2mid >> measures.txt
  meas tran r1_idle find v(r1) at=$&t1mid >> measures.txt
  meas tran r0_idle find v(r0) at=$&t1mid >> measures.txt
  let want1 = (p2d_mid gt vmid) and (q_mid gt vmid)
  let want0 = (p2d_mid gt vmid) and (q_mid lt vmid)
  let bad = ((r1_mid gt vmid) ne want1) or ((r0_mid gt vmid) ne want0)
  let bad = bad or (r1_idle gt vmid) or (r0_idle gt vmid)
  if bad
    let r_errors = r_errors + 1
  end

  let cycles = cycles + 1
  let k = k + 1
end

* measure edges and skew over the last two cycles, where R1 and R0 each switch
set trues = ( p1 p1d p2 p2d r1 r0 )
set comps = ( p1b p1db p2b p2db r1b r0b )
let t0 = 425n
let i = 1
while i le 6
  set sig = $trues[$&i]
  set com = $comps[$&i]
  foreach node $sig $com
    meas tran lo_r when v($node)=$&vlow rise=1 from=$&t0 >> measures.txt
    meas tran hi_r when v($node)=$&vhigh rise=1 from=$&t0 >> measures.txt
    meas tran hi_f when v($node)=$&vhigh fall=1 from=$&t0 >> measures.txt
    meas tran lo_f when v($node)=$&vlow fall=1 from=$&t0 >> measures.txt
    let rise = hi_r - lo_r
    let fall = lo_f - hi_f
    if rise gt edge
      let edge = rise
    end
    if fall gt edge
      let edge = fall
    end
  end
  meas tran sig_r when v($sig)=$&vmid rise=1 from=$&t0 >> measures.txt
  meas tran sig_f when v($sig)=$&vmid fall=1 from=$&t0 >> measures.txt
  meas tran com_r when v($com)=$&vmid rise=1 from=$&t0 >> measures.txt
  meas tran com_f when v($com)=$&vmid fall=1 from=$&t0 >> measures.txt
  let skew_r = abs(sig_r - com_f)
  let skew_f = abs(sig_f - com_r)
  if skew_r gt skew
    let skew = skew_r
  end
  if skew_f gt skew
    let skew = skew_f
  end
  let i = i + 1
end

* average the supply current over cycles 2 to 9
let t1 = 125n
let t2 = 525n
meas tran isup avg i(vsup) from=$&t1 to=$&t2 >> measures.txt

* split off the charge that goes into the bench loads
let qload = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db
  let slope = deriv(v($node))
  let up = 0.5 * (slope + abs(slope))
  meas tran swing integ up from=$&t1 to=$&t2 >> measures.txt
  let qload = qload + 0.5p * swing
end
foreach node r1 r1b r0 r0b
  let slope = deriv(v($node))
  let up = 0.5 * (slope + abs(slope))
  meas tran swing integ up from=$&t1 to=$&t2 >> measures.txt
  let qload = qload + 0.3p * swing
end

* measure the clock to P1 latency in the last cycle
meas tran clk_rise when v(clk)=$&vmid rise=1 from=$&t0 >> measures.txt
meas tran p1_rise when v(p1)=$&vmid rise=1 from=$&t0 >> measures.txt

* report
let nonoverlap_ns = nonoverlap / 1n
let pd_delay_ns = pd_delay / 1n
let edge_ns = edge / 1n
let skew_ns = skew / 1n
let r_function_errors = r_errors
let supply_ua = -isup / 1u
let load_ua = qload / (t2 - t1) / 1u
let own_ua = supply_ua - load_ua
let clk_to_p1_ns = (p1_rise - clk_rise) / 1n
let stage2_nonoverlap_ns = nonoverlap2 / 1n
let x2_hold_margin_ns = x2_margin / 1n
echo "clkgen: $&cycles cycles measured"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "pd_delay_ns = $&pd_delay_ns"
echo "edge_ns = $&edge_ns"
echo "skew_ns = $&skew_ns"
echo "r_function_errors = $&r_function_errors"
echo "supply_ua = $&supply_ua"
echo "load_ua = $&load_ua"
echo "own_ua = $&own_ua"
echo "clk_to_p1_ns = $&clk_to_p1_ns"
echo "stage2_nonoverlap_ns = $&stage2_nonoverlap_ns"
echo "x2_hold_margin_ns = $&x2_hold_margin_ns"
.endc

.end
