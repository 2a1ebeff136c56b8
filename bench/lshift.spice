Iglisma level shifter testbench

.options method=gear reltol=1e-4

* power both supplies
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}

* drive the clock, high from 2 ns to 27 ns of each 50 ns
vclk clk_source 0 pulse(0 {vdd} 2n 0.5n 0.5n 24.5n 50n)
rclk clk_source CLK_IN 50

* drive the data
* Data bits 1 0 0 1 1 0 1 0 1 1 0 0, one a cycle. An even cycle changes the bit 12 ns after the
* clock rises (least setup), an odd cycle 1 ns after (least hold).
vq q_source 0 pwl(0n 0 14n 0 14.5n {vdd} 53n {vdd} 53.5n 0 153n 0 153.5n {vdd} 253n {vdd} 253.5n 0
+ 314n 0 314.5n {vdd} 353n {vdd} 353.5n 0 414n 0 414.5n {vdd} 514n {vdd} 514.5n 0)
rq q_source Q_IN 50

* release the flip-flop's reset before the first sampling edge
vreset RESET_B 0 pwl(0 0 5n 0 5.5n {vddd})

* shift the clock and the data
xclk VDDD 0 CLK_IN CLKO lshift
xdata VDDD 0 Q_IN DOUT lshift

* sample DOUT on the falling edge of CLKO
* The kit cells are not included here. signoff supplies them from the kit netlist because the
* configuration lists sg13g2_inv_1 and sg13g2_dfrbp_1 as cells.
xinv CK CLKO VDDD 0 sg13g2_inv_1
xflop FLOP_Q FLOP_QN CK DOUT RESET_B VDDD 0 sg13g2_dfrbp_1

.save v(VDD) v(VDDD) v(CLK_IN) v(Q_IN) v(CLKO) v(DOUT) v(CK) v(RESET_B) v(FLOP_Q)
.tran 0.1n 600n

.control
set num_threads=1
run
let half = 0.5*v(VDD)[0]
let supply = v(VDD)[0]
let half_core = 0.5*v(VDDD)[0]
let settled_high = 0.9*v(VDDD)[0]
let settled_low = 0.1*v(VDDD)[0]

* measure delays on both edges of both paths
meas tran clk_rise_s trig v(CLK_IN) val=$&half rise=1 td=50n targ v(CLKO) val=$&half_core rise=1 td=50n
meas tran clk_fall_s trig v(CLK_IN) val=$&half fall=1 td=50n targ v(CLKO) val=$&half_core fall=1 td=50n
meas tran data_rise_s trig v(Q_IN) val=$&half rise=1 targ v(DOUT) val=$&half_core rise=1
meas tran data_fall_s trig v(Q_IN) val=$&half fall=1 td=50n targ v(DOUT) val=$&half_core fall=1 td=50n
let delay_ns = 1e9*clk_rise_s
foreach other clk_fall_s data_rise_s data_fall_s
  if $other > delay_ns/1e9
    let delay_ns = 1e9*$other
  end
end

* measure setup from DOUT settled to the CLKO falling edge, on the late cycles
let setup_ns = 1e3
foreach cycle 0 6 8 10
  let start = $cycle*50n
  let edge_start = start + 20n
  if $cycle = 10
    meas tran settle_s when v(DOUT)=$&settled_low fall=1 td=$&start
  else
    meas tran settle_s when v(DOUT)=$&settled_high rise=1 td=$&start
  end
  meas tran edge_s when v(CLKO)=$&half_core fall=1 td=$&edge_start
  if (edge_s - settle_s)*1e9 < setup_ns
    let setup_ns = (edge_s - settle_s)*1e9
  end
end

* measure hold from the CLKO falling edge to the next DOUT change, on the early cycles
let hold_ns = 1e3
foreach cycle 1 3 5 7
  let start = $cycle*50n
  let edge_start = start - 30n
  if $cycle = 3
    meas tran leave_s when v(DOUT)=$&settled_low rise=1 td=$&start
  else
    meas tran leave_s when v(DOUT)=$&settled_high fall=1 td=$&start
  end
  meas tran edge_s when v(CLKO)=$&half_core fall=1 td=$&edge_start
  if (leave_s - edge_s)*1e9 < hold_ns
    let hold_ns = (leave_s - edge_s)*1e9
  end
end

* find the highest voltage on a thin-oxide input
meas tran dout_max_v max v(DOUT)
meas tran clko_max_v max v(CLKO)
meas tran ck_max_v max v(CK)
meas tran reset_max_v max v(RESET_B)
let thin_gate_max_v = dout_max_v
foreach other clko_max_v ck_max_v reset_max_v
  if $other > thin_gate_max_v
    let thin_gate_max_v = $other
  end
end

* check the captured bits about 12 ns after each CLKO falling edge
* The linearized vector keeps the 0.1 ns step of .tran, so 500 points make one cycle.
set level = $&half_core
linearize v(FLOP_Q)
compose sent values 1 0 0 1 1 0 1 0 1 1 0 0
let capture_errors = 0
let cycle = 0
while cycle < 12
  let captured = v(FLOP_Q)[cycle*500 + 400] gt $level
  if captured ne sent[cycle]
    let capture_errors = capture_errors + 1
  end
  let cycle = cycle + 1
end

setplot tran1
let capture_errors = tran2.capture_errors
let thin_gate_excess_v = thin_gate_max_v - v(VDDD)[0]
print delay_ns setup_ns hold_ns thin_gate_max_v thin_gate_excess_v capture_errors

* sweep the data input for its threshold
dc vq 0 $&supply 5m
meas dc in_threshold_v when v(DOUT)=$level rise=1
.endc

.end
