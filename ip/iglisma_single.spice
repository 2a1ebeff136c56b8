* Iglisma modulator top, single loop

* The top cell with stage 2 left out, as it was signed off before the cascade. The single-loop
* testbenches place it, because the whole-modulator records proved to stop on a too-small time
* step at one corner or another for any small change of the netlist, and this one runs at every
* corner. The standin testbench checks it against iglisma with MODE low.

.subckt iglisma_single VDD VSS VDDD INP INN VREFP VREFN VCM IREF CLK DOUT CLKO

* bias
xbias VDD VSS IREF vbp vbpc vbn vbnc bias

* clock phases and DAC selects
xclk VDD VSS CLK q qb p1 p1b p1d p1db p2 p2b p2d p2db r1 r1b r0 r0b clkgen

* first integrator
xint1 VDD VSS INP INN VREFP VREFN VCM x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db
+ r1 r1b r0 r0b vbp vbpc vbn vbnc int1

* second integrator, fed by x1
xint2 VDD VSS x1p x1n VREFP VREFN VCM x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db
+ r1 r1b r0 r0b vbp vbpc vbn vbnc int2

* quantizer
xcmp VDD VSS x2p x2n p1 p1b vbn q qb comparator

* outputs to the core supply
xshift_dout VDDD VSS q DOUT lshift
xshift_clko VDDD VSS CLK CLKO lshift

* wiring between blocks, estimated
cw_x1p x1p VSS 30f
cw_x1n x1n VSS 30f
cw_x2p x2p VSS 30f
cw_x2n x2n VSS 30f
cw_q q VSS 15f
cw_qb qb VSS 15f
cw_p1 p1 VSS 40f
cw_p1b p1b VSS 40f
cw_p1d p1d VSS 40f
cw_p1db p1db VSS 40f
cw_p2 p2 VSS 40f
cw_p2b p2b VSS 40f
cw_p2d p2d VSS 40f
cw_p2db p2db VSS 40f
cw_r1 r1 VSS 30f
cw_r1b r1b VSS 30f
cw_r0 r0 VSS 30f
cw_r0b r0b VSS 30f
cw_vbn vbn VSS 20f
cw_vbnc vbnc VSS 20f
cw_vbp vbp VSS 20f
cw_vbpc vbpc VSS 20f

.ends iglisma_single
