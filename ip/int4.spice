* Iglisma fourth integrator

* The amplifier and the switched-capacitor network are separate cells, so a testbench can
* insert a loop-gain probe between them. MODE high runs the cell, MODE low turns its bias off and
* holds its outputs at VCM.
.subckt int4 VDD VSS INP INN VREFP VREFN VCM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ R1_2 R1_2B R0_2 R0_2B VBP VBPC VBN VBNC MODE
Xota VDD VSS sumn sump OUTP OUTN cmc VBP VBPC VBN VBNC MODE int4_ota
Xsc VDD VSS INP INN VREFP VREFN VCM OUTP OUTN sump sumn cmc P1 P1B P1D P1DB P2 P2B P2D P2DB
+ R1_2 R1_2B R0_2 R0_2B VBN MODE int4_sc
.ends int4

* Switches, capacitors and CMFB around the amplifier
* Every branch is built from 25 fF units: Cs4 15, Cd4 6 and Ci4 25, which give c4 = 0.6 and
* a4 = 0.24.
.subckt int4_sc VDD VSS INP INN VREFP VREFN VCM OUTP OUTN SUMP SUMN CMC P1 P1B P1D P1DB
+ P2 P2B P2D P2DB R1_2 R1_2B R0_2 R0_2B VBN MODE

* x3 sampling, bottom plate
Xsin_p INP botp P1D P1DB VDD VSS int4_sw wn=6u wp=10u ; about 1.2 kOhm at 2 V and ss_hot, 0.45 ns with Cs4
Xsin_n INN botn P1D P1DB VDD VSS int4_sw wn=6u wp=10u ; same as the P side

* Cs4 bottom plate to VCM in phase 2
Xsbcm_p botp VCM P2D P2DB VDD VSS int4_sw wn=8u wp=4u ; about 740 Ohm at 1.5 V and ss_hot
Xsbcm_n botn VCM P2D P2DB VDD VSS int4_sw wn=8u wp=4u ; same as the P side

* DAC bottom plate at VCM in phase 1
Xsdcm_p dacp VCM P1D P1DB VDD VSS int4_sw wn=4u wp=2u ; about 1.5 kOhm, 0.25 ns with Cd4
Xsdcm_n dacn VCM P1D P1DB VDD VSS int4_sw wn=4u wp=2u ; same as the P side

* reference selection, DAC bottom plate
* R1_2 (v2 = +1) takes the P side to VREFP and the N side to VREFN.
Xsrp_p VREFP dacp R1_2 R1_2B VDD VSS int4_sw wn=2u wp=10u ; mostly PMOS at 1.925 V, about 1.3 kOhm at ss_hot
Xsrn_p VREFN dacp R0_2 R0_2B VDD VSS int4_sw wn=4u wp=2u ; mostly NMOS at 1.075 V, about 900 Ohm at ss_hot
Xsrn_n VREFN dacn R1_2 R1_2B VDD VSS int4_sw wn=4u wp=2u ; mostly NMOS at 1.075 V, about 900 Ohm at ss_hot
Xsrp_n VREFP dacn R0_2 R0_2B VDD VSS int4_sw wn=2u wp=10u ; mostly PMOS at 1.925 V, about 1.3 kOhm at ss_hot

* shared top plate of Cs4 and Cd4, to VCM in phase 1 and to the summing node in phase 2
Xstcm_p topp VCM P1 P1B VDD VSS int4_sw wn=12u wp=6u ; about 500 Ohm at 1.5 V and ss_hot for 525 fF
Xstcm_n topn VCM P1 P1B VDD VSS int4_sw wn=12u wp=6u ; same as the P side
Xstsum_p topp SUMP P2 P2B VDD VSS int4_sw wn=12u wp=6u ; about 500 Ohm, pole of 525 fF near 600 MHz
Xstsum_n topn SUMN P2 P2B VDD VSS int4_sw wn=12u wp=6u ; same as the P side

* Cs4, fifteen units a side
XCs_p1 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p2 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p3 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p4 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p5 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p6 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p7 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p8 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p9 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p10 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p11 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p12 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p13 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p14 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_p15 topp botp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n1 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n2 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n3 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n4 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n5 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n6 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n7 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n8 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n9 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n10 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n11 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n12 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n13 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n14 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs_n15 topn botn cap_cmim w=4.03u l=4.03u ; 25 fF unit

* Cd4, six units a side
XCd_p1 topp dacp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_p2 topp dacp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_p3 topp dacp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_p4 topp dacp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_p5 topp dacp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_p6 topp dacp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_n1 topn dacn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_n2 topn dacn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_n3 topn dacn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_n4 topn dacn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_n5 topn dacn cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd_n6 topn dacn cap_cmim w=4.03u l=4.03u ; 25 fF unit

* Ci4, twenty-five units a side
* OUTP falls when SUMP rises, so OUTP feeds back to SUMP, where the P-side Cs4 also lands.
XCi_p1 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p2 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p3 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p4 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p5 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p6 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p7 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p8 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p9 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p10 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p11 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p12 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p13 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p14 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p15 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p16 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p17 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p18 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p19 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p20 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p21 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p22 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p23 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p24 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p25 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n1 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n2 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n3 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n4 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n5 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n6 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n7 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n8 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n9 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n10 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n11 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n12 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n13 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n14 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n15 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n16 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n17 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n18 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n19 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n20 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n21 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n22 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n23 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n24 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n25 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit

* common-mode feedback
Xcmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B int4_cmfb

* mode inverter
XMmi_n modeb MODE VSS VSS sg13_hv_nmos w=1u l=0.45u ; static load only
XMmi_p modeb MODE VDD VDD sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for a mid-rail threshold

* hold outputs and summing nodes at VCM while MODE is low
* The summing nodes are held too, so Ci starts empty when MODE rises.
Xsho_p OUTP VCM modeb MODE VDD VSS int4_sw wn=2u wp=2u ; sinks and sources are off, carries leakage only
Xsho_n OUTN VCM modeb MODE VDD VSS int4_sw wn=2u wp=2u ; same as the P side
Xshs_p SUMP VCM modeb MODE VDD VSS int4_sw wn=1u wp=1u ; smallest, to keep the summing node light
Xshs_n SUMN VCM modeb MODE VDD VSS int4_sw wn=1u wp=1u ; same as the P side

* wire loads and cmim bottom plates, estimated
cw_sump SUMP VSS 10f
cw_sumn SUMN VSS 10f
cw_topp topp VSS 10f
cw_topn topn VSS 10f
cw_botp botp VSS 10f
cw_botn botn VSS 10f
cw_dacp dacp VSS 5f
cw_dacn dacn VSS 5f
cw_outp OUTP VSS 30f
cw_outn OUTN VSS 30f
cw_cs_bot_p botp VSS 5f
cw_cs_bot_n botn VSS 5f
cw_cd_bot_p dacp VSS 2f
cw_cd_bot_n dacn VSS 2f
cw_ci_bot_p OUTP VSS 8f
cw_ci_bot_n OUTN VSS 8f
.ends int4_sc

* Folded-cascode OTA with a bias enable, OUTP - OUTN = A (INP - INN)
* With MODE low the tail and sink gates are pulled to VSS and the folding sources to VDD.
.subckt int4_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC MODE

* mode inverter
XMmi_n modeb MODE VSS VSS sg13_hv_nmos w=1u l=0.45u ; static load only
XMmi_p modeb MODE VDD VDD sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for a mid-rail threshold

* gate the bias lines
Xgbn VBN vbnl MODE modeb VDD VSS int4_sw wn=2u wp=2u ; tail gate only, no DC current
Xgbp VBP vbpl MODE modeb VDD VSS int4_sw wn=2u wp=2u ; source gates only, no DC current
Xgcm CMC cmg MODE modeb VDD VSS int4_sw wn=2u wp=2u ; about 1 kOhm, pole with the sink gates above 1 GHz
XMoff_bn vbnl modeb VSS VSS sg13_hv_nmos w=1u l=0.45u ; turns the tail off
XMoff_cm cmg modeb VSS VSS sg13_hv_nmos w=1u l=0.45u ; turns the sinks off
XMoff_bp vbpl MODE VDD VDD sg13_hv_pmos w=1u l=0.4u ; turns the folding sources off

* input pair and tail
XMtail tail vbnl VSS VSS sg13_hv_nmos w=16u l=1u ng=2 ; 80 uA at 5 uA/um, about a third of OTA2's tail
XMin_p foldn INP tail VSS sg13_hv_nmos w=16u l=0.5u ng=2 ; 40 uA at OTA2's current density, same gm/Id
XMin_n foldp INN tail VSS sg13_hv_nmos w=16u l=0.5u ng=2 ; same as its partner

* folding current sources
XMsrc_p foldp vbpl VDD VDD sg13_hv_pmos w=36u l=1u ng=4 ; 90 uA at 2.5 uA/um, above the full tail as in OTA2
XMsrc_n foldn vbpl VDD VDD sg13_hv_pmos w=36u l=1u ng=4 ; same as its partner

* PMOS cascodes
XMcp_p OUTP VBPC foldp VDD sg13_hv_pmos w=12u l=0.5u ng=2 ; 50 uA, OTA2's density, short for a high fold-node pole
XMcp_n OUTN VBPC foldn VDD sg13_hv_pmos w=12u l=0.5u ng=2 ; same as its partner

* NMOS cascodes and sinks, sinks steered by the CMFB
XMcn_p OUTP VBNC snkp VSS sg13_hv_nmos w=10u l=1u ng=2 ; same width as the sink
XMcn_n OUTN VBNC snkn VSS sg13_hv_nmos w=10u l=1u ng=2 ; same as its partner
XMsnk_p snkp cmg VSS VSS sg13_hv_nmos w=10u l=1u ng=2 ; 50 uA at 5 uA/um with CMC at VBN
XMsnk_n snkn cmg VSS VSS sg13_hv_nmos w=10u l=1u ng=2 ; same as its partner
.ends int4_ota

* Switched-capacitor CMFB
* In phase 1 the refresh caps hold VCM - VBN, and in phase 2 they sit beside the sense caps.
.subckt int4_cmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B

* sense caps
XCsen_p CMC OUTP cap_cmim w=7u l=7u ; 75 fF, keeps CMC's divider against the sink gates above 0.5
XCsen_n CMC OUTN cap_cmim w=7u l=7u ; same as the P side

* refresh caps and their switches
XCref_p refpb refpa cap_cmim w=7u l=7u ; equal to the sense cap, removes half the CM error a cycle
XCref_n refnb refna cap_cmim w=7u l=7u ; same as the P side
Xsa_p1 refpa VCM P1 P1B VDD VSS int4_sw wn=2u wp=4u ; small cap, small switch
Xsb_p1 refpb VBN P1 P1B VDD VSS int4_sw wn=2u wp=4u ; small cap, small switch
Xsa_p2 refpa OUTP P2 P2B VDD VSS int4_sw wn=2u wp=4u ; small cap, small switch
Xsb_p2 refpb CMC P2 P2B VDD VSS int4_sw wn=2u wp=4u ; small cap, small switch
Xsa_n1 refna VCM P1 P1B VDD VSS int4_sw wn=2u wp=4u ; small cap, small switch
Xsb_n1 refnb VBN P1 P1B VDD VSS int4_sw wn=2u wp=4u ; small cap, small switch
Xsa_n2 refna OUTN P2 P2B VDD VSS int4_sw wn=2u wp=4u ; small cap, small switch
Xsb_n2 refnb CMC P2 P2B VDD VSS int4_sw wn=2u wp=4u ; small cap, small switch

* wire loads and cmim bottom plates, estimated
cw_cmc CMC VSS 10f
cw_refp refpa VSS 8f
cw_refn refna VSS 8f
cw_sen_bot_p OUTP VSS 2f
cw_sen_bot_n OUTN VSS 2f
.ends int4_cmfb

* Transmission gate, on while EN is high
.subckt int4_sw A B EN ENB VDD VSS wn=10u wp=10u
XMn A EN B VSS sg13_hv_nmos w={wn} l=0.45u ng=2 ; shortest hv NMOS
XMp A ENB B VDD sg13_hv_pmos w={wp} l=0.4u ng=2 ; shortest hv PMOS
.ends int4_sw
