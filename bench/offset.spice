* OTA1 offset bench

* Integrate with gear, because one mismatch sample at ff, -20 C and 3.6 V stopped on a
* too-small time step at the bias input with the default trapezoidal method.
.options method=gear

* supply, bias and common mode, ramped together from zero
vsup vdd 0 pwl(0 0 0.3u {vdd})
vgnd vss 0 0
iref 0 iref pwl(0 0 0.3u 20u)
xbias vdd vss iref vbp vbpc vbn vbnc bias
vcm_src cm_src 0 pwl(0 0 0.3u 1.5)
rcm cm_src cm 10

* clock through 50 ohm with 0.5 ns edges, Q held low
vclk clk_src 0 pulse(0 {vdd} 0.5u 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 50
xclk vdd vss clk vss vdd p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b clkgen

* OTA1 in unity feedback, each output to the input that opposes it
xota vdd vss outn outp outp outn cmc vbp vbpc vbn vbnc int1_ota
xcmfb vdd vss outp outn cmc cm vbn p1 p1b p2 p2b int1_cmfb

* load of the integrator's feedback network
cload_p outp vss 1p
cload_n outn vss 1p

* input-referred offset, averaged over ten whole cycles after 20
.save v(outp) v(outn) v(cmc)
.tran 0.2n 2u 0 1n uic
.meas tran offset_v avg par('v(outn)-v(outp)') from=1.5u to=2u
.meas tran output_cm_v avg par('(v(outp)+v(outn))/2') from=1.5u to=2u
.meas tran offset_mv param='1e3*offset_v'
.end
