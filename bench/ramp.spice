* Iglisma ramp bench
.include $ROOT/ip/iglisma_single.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/bench/lib/modulator.spice
xdut vdd vss vddd inp inn refp refn cm iref clk dout clko iglisma_single

* hold -0.75 V for 20 cycles, then ramp to +0.75 V over 420 cycles
* The ramp runs past +-0.6 V by half a sinc2 window, so that the decoded values
* judged within +-0.6 V have whole windows on the ramp.
.param tstart={tclk+20*period} tend={tclk+440*period}
vinp inp_src in_cm pwl(0 0 {tramp} -0.375 {tstart} -0.375 {tend} 0.375)
vinn inn_src in_cm pwl(0 0 {tramp} 0.375 {tstart} 0.375 {tend} -0.375)

.save v(clko) v(dout) v(inp) v(inn)
.tran 0.2n {tend+2*period} 0 1n uic

.control
run
wrdata ramp.txt v(clko) v(dout) v(inp) v(inn)
.endc
.end
