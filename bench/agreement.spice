* Iglisma agreement record
.include $ROOT/ip/iglisma_single.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/bench/lib/modulator.spice
xdut vdd vss vddd inp inn refp refn cm iref clk dout clko iglisma_single

* 0.6 V peak differential at 250 kHz, as in the swing bench
vinp inp_src in_cm sin(0 0.3 250k {tclk})
vinn inn_src in_cm sin(0 -0.3 250k {tclk})

* 40 start-up cycles and one signal period of 80
.save v(clk) v(clko) v(dout) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n)
.tran 0.2n {tclk+121*period} 0 1n uic

.control
run
wrdata agreement.txt v(clk) v(clko) v(dout) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n)
.endc
.end
