* Iglisma cascade second stage

* Stage 2 makes its own phases from stage 1's, gated by MODE, so with MODE low none of its
* switches or drivers toggles and stage 1 sees only static loads. The phases come one driver
* delay after stage 1's, which keeps x2 sampled before phase 2 of stage 1 begins.
.subckt stage2 VDD VSS VDDD X2P X2N VREFP VREFN VCM P1 P1D P2 P2D R1 R1B R0 R0B
+ VBP VBPC VBN VBNC MODE DOUT2

* mode inverter
XMmi_n modeb MODE VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives six small gates
XMmi_p modeb MODE VDD VDD sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for a mid-rail threshold

* gate stage 1's phases
Xo_p1 VDD VSS P1 MODE p1s p1sb clkgen_drive size=0.4 ; stage 2's switches load each phase with about 0.15 pF
Xo_p1d VDD VSS P1D MODE p1ds p1dsb clkgen_drive size=0.4 ; as Xo_p1
Xo_p2 VDD VSS P2 MODE p2s p2sb clkgen_drive size=0.4 ; as Xo_p1
Xo_p2d VDD VSS P2D MODE p2ds p2dsb clkgen_drive size=0.4 ; as Xo_p1

* drive stage 2's reference select from its own decision
Xo_r1 VDD VSS P2D q2g r12 r12b clkgen_drive size=0.4 ; about 0.1 pF of select gates
Xo_r0 VDD VSS P2D qb2g r02 r02b clkgen_drive size=0.4 ; as Xo_r1

* third integrator, fed by x2 and v1
xint3 VDD VSS X2P X2N VREFP VREFN VCM x3p x3n p1s p1sb p1ds p1dsb p2s p2sb p2ds p2dsb
+ R1 R1B R0 R0B r12 r12b r02 r02b VBP VBPC VBN VBNC MODE int3

* fourth integrator, fed by x3
xint4 VDD VSS x3p x3n VREFP VREFN VCM x4p x4n p1s p1sb p1ds p1dsb p2s p2sb p2ds p2dsb
+ r12 r12b r02 r02b VBP VBPC VBN VBNC MODE int4

* gate the second comparator's bias
XMgv_n VBN MODE vbn2 VSS sg13_hv_nmos w=1u l=0.45u ; gate only, no DC current
XMgv_p VBN modeb vbn2 VDD sg13_hv_pmos w=1u l=0.4u ; gate only, no DC current
XMgv_off vbn2 modeb VSS VSS sg13_hv_nmos w=1u l=0.45u ; turns the preamp tail off

* second quantizer
xcmp2 VDD VSS x4p x4n p1s p1sb vbn2 q2 qb2 comparator

* hold both decisions low while MODE is low
* The latch keeps whatever state it powered up in, so the selects and DOUT2 are gated instead.
XMq_na q2g qb2 VSS VSS sg13_hv_nmos w=1u l=0.45u ; NOR of QB2 and MODE low
XMq_nb q2g modeb VSS VSS sg13_hv_nmos w=1u l=0.45u ; NOR of QB2 and MODE low
XMq_pa q2s qb2 VDD VDD sg13_hv_pmos w=4u l=0.4u ; stack of two, four times the NMOS
XMq_pb q2g modeb q2s VDD sg13_hv_pmos w=4u l=0.4u ; stack of two, four times the NMOS
XMqb_na qb2g q2 VSS VSS sg13_hv_nmos w=1u l=0.45u ; NOR of Q2 and MODE low
XMqb_nb qb2g modeb VSS VSS sg13_hv_nmos w=1u l=0.45u ; NOR of Q2 and MODE low
XMqb_pa qb2s q2 VDD VDD sg13_hv_pmos w=4u l=0.4u ; stack of two, four times the NMOS
XMqb_pb qb2g modeb qb2s VDD sg13_hv_pmos w=4u l=0.4u ; stack of two, four times the NMOS

* second bitstream to the core supply
xshift_dout2 VDDD VSS q2g DOUT2 lshift

* wiring between blocks, estimated
cw_x3p x3p VSS 30f
cw_x3n x3n VSS 30f
cw_x4p x4p VSS 30f
cw_x4n x4n VSS 30f
cw_q2g q2g VSS 15f
cw_qb2g qb2g VSS 15f
cw_p1s p1s VSS 30f
cw_p1sb p1sb VSS 30f
cw_p1ds p1ds VSS 30f
cw_p1dsb p1dsb VSS 30f
cw_p2s p2s VSS 30f
cw_p2sb p2sb VSS 30f
cw_p2ds p2ds VSS 30f
cw_p2dsb p2dsb VSS 30f
cw_r12 r12 VSS 20f
cw_r12b r12b VSS 20f
cw_r02 r02 VSS 20f
cw_r02b r02b VSS 20f
cw_vbn2 vbn2 VSS 10f
cw_modeb modeb VSS 10f

.ends stage2
