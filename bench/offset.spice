* OTA1 offset bench

* Integrate with gear, because one mismatch sample at ff, -20 C and 3.6 V stopped on a
* too-small time step at the bias input with the default trapezoidal method.
.options method=gear

* supply, bias and common mode
vsup vdd 0 {vdd}
vgnd vss 0 0
iref 0 iref 20u
xbias vdd vss iref vbp vbpc vbn vbnc bias
vcm_src cm_src 0 1.5
rcm cm_src cm 10

* clock through 50 ohm with 0.5 ns edges, Q held low
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 50
xclk vdd vss clk vss vdd p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b clkgen

* guess the phase 2 levels of the clocks
* Without a guess the clock generator's latches leave the operating point undefined.
.nodeset v(p1)=0 v(p1b)={vdd} v(p1d)=0 v(p1db)={vdd} v(p2)={vdd} v(p2b)=0 v(p2d)={vdd} v(p2db)=0
.nodeset v(r1)=0 v(r1b)={vdd} v(r0)={vdd} v(r0b)=0

* OTA1 in unity feedback, each output to the input that opposes it
xota vdd vss outn outp outp outn cmc vbp vbpc vbn vbnc int1_ota
xcmfb vdd vss outp outn cmc cm vbn p1 p1b p2 p2b int1_cmfb

* load of the integrator's feedback network
cload_p outp vss 1p
cload_n outn vss 1p

* DC tie of the CMFB node
* CMC has no DC path. A 1 GOhm tie to the output common mode, 0.55 V down, defines the operating
* point, from which the differential loop already holds the offset. The clocked CMFB then only
* trims the common mode, halving its error each cycle, and the tie's corner with the CMFB
* capacitors lies near 1 kHz.
rtap outp tavg 1g
rtan outn tavg 1g
vtcm tcm tavg -0.55
rtcm tcm cmc 1g

* input-referred offset, averaged over the last two clock periods after the operating point
* Over 2 us from a supply ramp the same samples read within 0.5 uV of this.
.save v(outp) v(outn) v(cmc)
.tran 0.2n 300n 0 1n
.meas tran offset_v avg par('v(outn)-v(outp)') from=200n to=300n
.meas tran output_cm_v avg par('(v(outp)+v(outn))/2') from=200n to=300n
.meas tran offset_mv param='1e3*offset_v'
.end
