* Iglisma overload bench
.include $ROOT/ip/iglisma_single.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/bench/lib/modulator.spice
xdut vdd vss vddd inp inn refp refn cm iref clk dout clko iglisma_single

* -0.5 V differential for 20 cycles, +1.02 V (1.2 times full scale) for 40, then -0.5 V
* for 240, each step in phase 2
.param tover={tclk+20*period+0.7*period} tstep={tover+40*period}
vinp inp_src in_cm pwl(0 0 {tramp} -0.25 {tover} -0.25 {tover+1n} 0.51 {tstep} 0.51 {tstep+1n} -0.25)
vinn inn_src in_cm pwl(0 0 {tramp} 0.25 {tover} 0.25 {tover+1n} -0.51 {tstep} -0.51 {tstep+1n} 0.25)

.save v(clko) v(dout) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 0.2n {tclk+302*period} 0 1n uic

.control
run
wrdata overload.txt v(clko) v(dout) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
