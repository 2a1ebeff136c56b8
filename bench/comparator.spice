Iglisma comparator testbench

.options method=gear reltol=1e-4

* power
vdd VDD 0 {vdd}

* bias from a replica of the reference branch
ibias 0 VBN 20u
xbias VBN VBN 0 0 sg13_hv_nmos w=4u l=1u

* drive the phases, phase 1 high from 2 ns to 25 ns of each 50 ns
vp1 p1_source 0 pwl(0 0 2n 0 2.3n {vdd} 25n {vdd} 25.3n 0 50n 0) r=0
vp1b p1b_source 0 pwl(0 {vdd} 2n {vdd} 2.3n 0 25n 0 25.3n {vdd} 50n {vdd}) r=0
rp1 p1_source P1 50
rp1b p1b_source P1B 50

* drive the inputs
* Cycles 0 to 3 give -1 V, +1 mV, +1 V and -1 mV, so each small input follows a full-scale one of the
* other sign. From cycle 4 the difference ramps at 1 mV a cycle, landing on half-millivolt steps at
* every rising P1, from -15.5 mV up to +16.5 mV (cycle 36) and back down to -15.5 mV (cycle 68).
vinp inp_source 0 pwl(0 1.0 27n 1.0 28n 1.5005 77n 1.5005 78n 2.0 127n 2.0 128n 1.4995
+ 177n 1.4995 178n 1.49225 202.15n 1.49225 1802.15n 1.50825 3402.15n 1.49225)
vinn inn_source 0 pwl(0 2.0 27n 2.0 28n 1.4995 77n 1.4995 78n 1.0 127n 1.0 128n 1.5005
+ 177n 1.5005 178n 1.50775 202.15n 1.50775 1802.15n 1.49175 3402.15n 1.50775)
rinp inp_source INP 100
rinn inn_source INN 100

* load Q and QB like the clock generator and level shifter
xdut VDD 0 INP INN P1 P1B VBN Q QB comparator
cq Q 0 50f
cqb QB 0 50f

* start the hold latch low
.ic v(xdut.xhold.q_hold)=0 v(xdut.xhold.qb_hold)={vdd}

.save v(VDD) v(Q) v(QB) v(P1) i(vdd)
.tran 0.1n 3420n

.control
set num_threads=1
run
let half = 0.5*v(VDD)[0]

* measure delay after a full-scale input of the other sign
meas tran rise_delay_s trig v(P1) val=$&half rise=1 td=50n targ v(Q) val=$&half rise=1 td=50n
meas tran fall_delay_s trig v(P1) val=$&half rise=1 td=150n targ v(Q) val=$&half fall=1 td=150n
let delay_ns = 1e9*rise_delay_s
if fall_delay_s > rise_delay_s
  let delay_ns = 1e9*fall_delay_s
end

* find the flip points of the ramp from the cycle in which Q first changes
meas tran up_flip_s when v(Q)=$&half rise=1 td=205n
meas tran down_flip_s when v(Q)=$&half fall=1 td=1805n
let up_mv = -15.5 + floor((up_flip_s - 2n)/50n) - 4
let down_mv = 16.5 - floor((down_flip_s - 2n)/50n) + 36
let offset_hyst_mv = abs(up_mv)
if abs(down_mv) > abs(up_mv)
  let offset_hyst_mv = abs(down_mv)
end

* average the supply over 64 whole cycles
meas tran supply_a avg i(vdd) from=202.15n to=3402.15n
let supply_ua = -1e6*supply_a

* count rail-band crossings beyond the four decisions that change Q
let low = 0.1*v(VDD)[0]
let high = 0.9*v(VDD)[0]
let crossings = 0
foreach node Q QB
  foreach level $&low $&high
    let above = v($node) gt $level
    let count = length(above)
    let changes = abs(above[1,count-1] - above[0,count-2])
    let crossings = crossings + mean(changes)*(count-1)
  end
end
let extra_transitions = floor(crossings/4 + 0.5) - 4

print delay_ns offset_hyst_mv supply_ua up_mv down_mv extra_transitions
.endc

.end
