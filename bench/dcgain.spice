* Iglisma DC gain bench
.include $ROOT/ip/iglisma.spice
.include $ROOT/ip/int1.spice
.include $ROOT/bench/lib/modulator.spice

* +0.5 V differential for 260 cycles, then -0.5 V, stepped in phase 2
.param tstep={tclk+260*period+0.7*period}
vinp inp_src in_cm pwl(0 0 {tramp} 0.25 {tstep} 0.25 {tstep+1n} -0.25)
vinn inn_src in_cm pwl(0 0 {tramp} -0.25 {tstep} -0.25 {tstep+1n} 0.25)

.save v(clko) v(dout) v(inp) v(inn)
.tran 0.2n {tclk+482*period} 0 1n uic

.control
run
wrdata dcgain.txt v(clko) v(dout) v(inp) v(inn)
.endc
.end
