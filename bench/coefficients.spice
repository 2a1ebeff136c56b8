* Iglisma first integrator coefficients on a DC record
.include $ROOT/ip/iglisma_single.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/bench/lib/modulator.spice
xdut vdd vss vddd inp inn refp refn cm iref clk dout clko iglisma_single

* +0.5 V for 70 cycles, -0.5 V for 50, +0.25 V for 50, each step in phase 2
.param t1={tclk+70*period+0.7*period} t2={t1+50*period} t3={t2+50*period}
vinp inp_src in_cm pwl(0 0 {tramp} 0.25 {t1} 0.25 {t1+1n} -0.25 {t2} -0.25 {t2+1n} 0.125)
vinn inn_src in_cm pwl(0 0 {tramp} -0.25 {t1} -0.25 {t1+1n} 0.25 {t2} 0.25 {t2+1n} -0.125)

.save v(clk) v(clko) v(dout) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 0.2n {t3} 0 1n uic

.control
run
wrdata swing.txt v(clk) v(clko) v(dout) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
