* Iglisma second integrator

* The amplifier and the switched-capacitor network are separate cells, so a testbench can
* insert a loop-gain probe between them.
.subckt int2 VDD VSS INP INN VREFP VREFN VCM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ R1 R1B R0 R0B VBP VBPC VBN VBNC
Xota VDD VSS sumn sump OUTP OUTN cmc VBP VBPC VBN VBNC int2_ota
Xsc VDD VSS INP INN VREFP VREFN VCM OUTP OUTN sump sumn cmc P1 P1B P1D P1DB P2 P2B P2D P2DB
+ R1 R1B R0 R0B VBN int2_sc
.ends int2

* Switches, capacitors and CMFB around the amplifier
.subckt int2_sc VDD VSS INP INN VREFP VREFN VCM OUTP OUTN SUMP SUMN CMC P1 P1B P1D P1DB
+ P2 P2B P2D P2DB R1 R1B R0 R0B VBN

* x1 sampling, bottom plate
Xsin_p INP botp P1D P1DB VDD VSS int2_sw wn=12u wp=20u ; about 600 Ohm at 2 V and ss_hot, 0.4 ns with Cs2
Xsin_n INN botn P1D P1DB VDD VSS int2_sw wn=12u wp=20u ; same as the P side

* Cs2 bottom plate to VCM in phase 2
Xsbcm_p botp VCM P2D P2DB VDD VSS int2_sw wn=16u wp=8u ; about 370 Ohm at 1.5 V and ss_hot
Xsbcm_n botn VCM P2D P2DB VDD VSS int2_sw wn=16u wp=8u ; same as the P side

* DAC bottom plate at VCM in phase 1
Xsdcm_p dacp VCM P1D P1DB VDD VSS int2_sw wn=10u wp=5u ; about 590 Ohm at 1.5 V and ss_hot, 0.25 ns with Cd2
Xsdcm_n dacn VCM P1D P1DB VDD VSS int2_sw wn=10u wp=5u ; same as the P side

* reference selection, DAC bottom plate
* R1 (v = +1) takes the P side to VREFP and the N side to VREFN.
Xsrp_p VREFP dacp R1 R1B VDD VSS int2_sw wn=4u wp=24u ; mostly PMOS at 1.925 V, about 540 Ohm at ss_hot
Xsrn_p VREFN dacp R0 R0B VDD VSS int2_sw wn=10u wp=4u ; mostly NMOS at 1.075 V, about 350 Ohm at ss_hot
Xsrn_n VREFN dacn R1 R1B VDD VSS int2_sw wn=10u wp=4u ; mostly NMOS at 1.075 V, about 350 Ohm at ss_hot
Xsrp_n VREFP dacn R0 R0B VDD VSS int2_sw wn=4u wp=24u ; mostly PMOS at 1.925 V, about 540 Ohm at ss_hot

* shared top plate of Cs2 and Cd2, to VCM in phase 1 and to the summing node in phase 2
Xstcm_p topp VCM P1 P1B VDD VSS int2_sw wn=24u wp=12u ; about 250 Ohm at 1.5 V and ss_hot for 1 pF
Xstcm_n topn VCM P1 P1B VDD VSS int2_sw wn=24u wp=12u ; same as the P side
Xstsum_p topp SUMP P2 P2B VDD VSS int2_sw wn=24u wp=12u ; about 250 Ohm, pole of 1 pF near 600 MHz
Xstsum_n topn SUMN P2 P2B VDD VSS int2_sw wn=24u wp=12u ; same as the P side

* Cs2, six 0.1 pF units a side
XCs_p1 topp botp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_p2 topp botp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_p3 topp botp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_p4 topp botp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_p5 topp botp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_p6 topp botp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_n1 topn botn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_n2 topn botn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_n3 topn botn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_n4 topn botn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_n5 topn botn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCs_n6 topn botn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit

* Cd2, four 0.1 pF units a side
XCd_p1 topp dacp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCd_p2 topp dacp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCd_p3 topp dacp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCd_p4 topp dacp cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCd_n1 topn dacn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCd_n2 topn dacn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCd_n3 topn dacn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCd_n4 topn dacn cap_cmim w=8.11u l=8.11u ; 0.1 pF unit

* Ci2, fifteen 0.1 pF units a side
* OUTP falls when SUMP rises, so OUTP feeds back to SUMP, where the P-side Cs2 also lands.
XCi_p1 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p2 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p3 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p4 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p5 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p6 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p7 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p8 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p9 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p10 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p11 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p12 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p13 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p14 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_p15 SUMP OUTP cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n1 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n2 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n3 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n4 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n5 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n6 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n7 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n8 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n9 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n10 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n11 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n12 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n13 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n14 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit
XCi_n15 SUMN OUTN cap_cmim w=8.11u l=8.11u ; 0.1 pF unit

* common-mode feedback
Xcmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B int2_cmfb

* wire loads and cmim bottom plates, estimated
cw_sump SUMP VSS 15f
cw_sumn SUMN VSS 15f
cw_topp topp VSS 15f
cw_topn topn VSS 15f
cw_botp botp VSS 15f
cw_botn botn VSS 15f
cw_dacp dacp VSS 15f
cw_dacn dacn VSS 15f
cw_outp OUTP VSS 30f
cw_outn OUTN VSS 30f
cw_cs_bot_p botp VSS 7f
cw_cs_bot_n botn VSS 7f
cw_cd_bot_p dacp VSS 5f
cw_cd_bot_n dacn VSS 5f
cw_ci_bot_p OUTP VSS 18f
cw_ci_bot_n OUTN VSS 18f
.ends int2_sc

* Folded-cascode OTA, OUTP - OUTN = A (INP - INN)
.subckt int2_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC

* input pair and tail
XMtail tail VBN VSS VSS sg13_hv_nmos w=44u l=1u ng=4 ; 0.22 mA at 5 uA/um, leaves 0.14 mA for each cascode
XMin_p foldn INP tail VSS sg13_hv_nmos w=48u l=0.5u ng=6 ; 0.11 mA, gm/Id about 11 at ss_hot for the 80 MHz crossover
XMin_n foldp INN tail VSS sg13_hv_nmos w=48u l=0.5u ng=6 ; same as its partner

* folding current sources
XMsrc_p foldp VBP VDD VDD sg13_hv_pmos w=100u l=1u ng=10 ; 0.25 mA at 2.5 uA/um, half the 0.5 mA budget, above the full tail
XMsrc_n foldn VBP VDD VDD sg13_hv_pmos w=100u l=1u ng=10 ; same as its partner

* PMOS cascodes
XMcp_p OUTP VBPC foldp VDD sg13_hv_pmos w=32u l=0.5u ng=4 ; 0.14 mA, short for a high fold-node pole
XMcp_n OUTN VBPC foldn VDD sg13_hv_pmos w=32u l=0.5u ng=4 ; same as its partner

* NMOS cascodes and sinks, sinks steered by the CMFB
XMcn_p OUTP VBNC snkp VSS sg13_hv_nmos w=28u l=1u ng=4 ; same width as the sink, which keeps 0.14 V above saturation at ss_hot
XMcn_n OUTN VBNC snkn VSS sg13_hv_nmos w=28u l=1u ng=4 ; same as its partner
XMsnk_p snkp CMC VSS VSS sg13_hv_nmos w=28u l=1u ng=4 ; 0.14 mA at 5 uA/um with CMC at VBN
XMsnk_n snkn CMC VSS VSS sg13_hv_nmos w=28u l=1u ng=4 ; same as its partner
.ends int2_ota

* Switched-capacitor CMFB
* In phase 1 the refresh caps hold VCM - VBN; in phase 2 they sit beside the sense caps.
.subckt int2_cmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B

* sense caps
XCsen_p CMC OUTP cap_cmim w=7u l=7u ; 75 fF, smallest cmim, keeps the phase 2 load low
XCsen_n CMC OUTN cap_cmim w=7u l=7u ; same as the P side

* refresh caps and their switches
XCref_p refpb refpa cap_cmim w=7u l=7u ; equal to the sense cap, removes half the CM error a cycle
XCref_n refnb refna cap_cmim w=7u l=7u ; same as the P side
Xsa_p1 refpa VCM P1 P1B VDD VSS int2_sw wn=2u wp=4u ; small cap, small switch
Xsb_p1 refpb VBN P1 P1B VDD VSS int2_sw wn=2u wp=4u ; small cap, small switch
Xsa_p2 refpa OUTP P2 P2B VDD VSS int2_sw wn=2u wp=4u ; small cap, small switch
Xsb_p2 refpb CMC P2 P2B VDD VSS int2_sw wn=2u wp=4u ; small cap, small switch
Xsa_n1 refna VCM P1 P1B VDD VSS int2_sw wn=2u wp=4u ; small cap, small switch
Xsb_n1 refnb VBN P1 P1B VDD VSS int2_sw wn=2u wp=4u ; small cap, small switch
Xsa_n2 refna OUTN P2 P2B VDD VSS int2_sw wn=2u wp=4u ; small cap, small switch
Xsb_n2 refnb CMC P2 P2B VDD VSS int2_sw wn=2u wp=4u ; small cap, small switch

* wire loads and cmim bottom plates, estimated
cw_cmc CMC VSS 10f
cw_refp refpa VSS 8f
cw_refn refna VSS 8f
cw_sen_bot_p OUTP VSS 2f
cw_sen_bot_n OUTN VSS 2f
.ends int2_cmfb

* Transmission gate, on while EN is high
.subckt int2_sw A B EN ENB VDD VSS wn=10u wp=10u
XMn A EN B VSS sg13_hv_nmos w={wn} l=0.45u ng=2 ; shortest hv NMOS
XMp A ENB B VDD sg13_hv_pmos w={wp} l=0.4u ng=2 ; shortest hv PMOS
.ends int2_sw
