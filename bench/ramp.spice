* Iglisma ramp bench
.include $ROOT/ip/iglisma.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/ip/stage2_off.spice
.include $ROOT/bench/lib/modulator.spice

* single-loop mode
vmode mode_src 0 0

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
