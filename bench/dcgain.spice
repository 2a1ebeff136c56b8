* Iglisma DC gain bench
.include $ROOT/ip/iglisma_single.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/bench/lib/modulator.spice
xdut vdd vss vddd inp inn refp refn cm iref clk dout clko iglisma_single

* +0.5 V differential for 135 cycles, then -0.5 V for 135, stepped in phase 2
* The sinc2 decode of 115 decisions a level is within 0.15 % on the ideal loop for offsets up to 20 mV.
.param tstep={tclk+135*period+0.7*period}
vinp inp_src in_cm pwl(0 0 {tramp} 0.25 {tstep} 0.25 {tstep+1n} -0.25)
vinn inn_src in_cm pwl(0 0 {tramp} -0.25 {tstep} -0.25 {tstep+1n} 0.25)

.save v(clko) v(dout) v(inp) v(inn)
.tran 0.2n {tclk+270*period} 0 1n uic

.control
run
wrdata dcgain.txt v(clko) v(dout) v(inp) v(inn)
.endc
.end
