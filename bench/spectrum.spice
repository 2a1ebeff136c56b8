* Iglisma output spectrum at tt
.include $ROOT/ip/iglisma_single.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/bench/lib/modulator.spice
xdut vdd vss vddd inp inn refp refn cm iref clk dout clko iglisma_single

* -6 dBFS (0.426 V peak differential) at bin 11 of 4096, 53.71 kHz
.param ftone={11*20e6/4096} vpeak={0.85*10**(-6/20)}
vinp inp_src in_cm sin(0 {vpeak/2} {ftone} {tclk})
vinn inn_src in_cm sin(0 {-vpeak/2} {ftone} {tclk})

* 100 start-up cycles and 4096 converted ones
.save v(clko) v(dout) v(inp) v(inn)
.tran 0.2n {tclk+4198*period} 0 1n uic

.control
run
wrdata spectrum.txt v(clko) v(dout) v(inp) v(inn)
.endc
.end
