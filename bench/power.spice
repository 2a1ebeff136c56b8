* Iglisma power bench
.include $ROOT/ip/iglisma.spice
.include $ROOT/ip/int1.spice
.include $ROOT/ip/int2.spice
.include $ROOT/ip/int3.spice
.include $ROOT/ip/int4.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/lib/modulator.spice
xdut vdd vss vddd inp inn refp refn cm iref clk dout clko mode dout2 iglisma
cload_dout2 dout2 vss 5f

* single-loop mode, with stage 2 on transistors
vmode mode_src 0 0
rmode mode_src mode 100

* -3 dBFS sine while converting
vinp inp_src in_cm sin(0 0.3 250k {tclk})
vinn inn_src in_cm sin(0 -0.3 250k {tclk})

* average over one signal period of 80 whole cycles after 20 start-up cycles
.param tfrom={tclk+20*period} tto={tclk+100*period}
.save i(vsup) i(vsupd) v(vdd) v(vddd) v(iref)
.tran 0.2n {tto+period} 0 1n uic
.meas tran vdd_current avg i(vsup) from={tfrom} to={tto}
.meas tran vddd_current avg i(vsupd) from={tfrom} to={tto}
.meas tran iref_voltage avg v(iref) from={tfrom} to={tto}
.meas tran power_mw param='-1e3*(vdd*vdd_current+vddd*vddd_current)'
.meas tran vdd_ma param='-1e3*vdd_current'
.meas tran vddd_ua param='-1e6*vddd_current'
.end
