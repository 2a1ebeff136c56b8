* Iglisma cascade second stage, MODE low stand-in

* With MODE low stage 2 is static, so stage 1 sees only the capacitance of its ports. The
* single-loop testbenches use this subcircuit in place of ip/stage2.spice, which roughly halves
* their time. Each value is the middle of the port's capacitance over the four corners, each
* the mean with the phases low and high, from bench/stage2_ports.spice. The 1.4 pF on VDD and
* the 44 fF and 47 fF on VREFP and VREFN are left out. With them the swing record at ss_cold
* stopped on a too-small time step, and behind 0.5 Ohm and 10 Ohm they settle in under 0.5 ps.
.subckt stage2 VDD VSS VDDD X2P X2N VREFP VREFN VCM P1 P1D P2 P2D R1 R1B R0 R0B
+ VBP VBPC VBN VBNC MODE DOUT2

* x2 at int3's open sampling switches
cx2p X2P VSS 5.5f
cx2n X2N VSS 5.5f

* stage 1's phases at the gated drivers' inputs
cp1 P1 VSS 2.0f
cp1d P1D VSS 2.0f
cp2 P2 VSS 2.0f
cp2d P2D VSS 6.0f

* stage 1's selects at int3's v1 branch
cr1 R1 VSS 5.6f
cr1b R1B VSS 6.8f
cr0 R0 VSS 5.6f
cr0b R0B VSS 6.8f

* bias lines at the gating switches and cascode gates
cvbp VBP VSS 2.9f
cvbpc VBPC VSS 54f
cvbn VBN VSS 15.3f
cvbnc VBNC VSS 67f

* common mode and MODE
cvcm VCM VSS 840f
cmode MODE VSS 95f

* DOUT2 held low
rdout2 DOUT2 VSS 1k

.ends stage2
