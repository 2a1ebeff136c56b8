* Iglisma first integrator

* The amplifier and the switched-capacitor network are separate cells, so a testbench can
* insert a loop-gain probe between them.
.subckt int1 VDD VSS INP INN VREFP VREFN VCM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ R1 R1B R0 R0B VBP VBPC VBN VBNC
Xota VDD VSS sumn sump OUTP OUTN cmc VBP VBPC VBN VBNC int1_ota
Xsc VDD VSS INP INN VREFP VREFN VCM OUTP OUTN sump sumn cmc P1 P1B P1D P1DB P2 P2B P2D P2DB
+ R1 R1B R0 R0B VBN int1_sc
.ends int1

* Switches, capacitors and CMFB around the amplifier
.subckt int1_sc VDD VSS INP INN VREFP VREFN VCM OUTP OUTN SUMP SUMN CMC P1 P1B P1D P1DB
+ P2 P2B P2D P2DB R1 R1B R0 R0B VBN

* input sampling, bottom plate
Xsin_p INP botp P1D P1DB VDD VSS int1_sw wn=30u wp=50u ; 230 Ohm at 1.925 V and ss_hot, the worst input level
Xsin_n INN botn P1D P1DB VDD VSS int1_sw wn=30u wp=50u ; same as the P side

* reference selection, bottom plate
* R1 (v = +1) takes the P side to VREFP and the N side to VREFN.
Xsrp_p VREFP botp R1 R1B VDD VSS int1_sw wn=8u wp=100u ; mostly PMOS at 1.925 V, 140 Ohm at ss_hot
Xsrn_p VREFN botp R0 R0B VDD VSS int1_sw wn=36u wp=8u ; mostly NMOS at 1.075 V, 100 Ohm at ss_hot
Xsrn_n VREFN botn R1 R1B VDD VSS int1_sw wn=36u wp=8u ; mostly NMOS at 1.075 V, 100 Ohm at ss_hot
Xsrp_n VREFP botn R0 R0B VDD VSS int1_sw wn=8u wp=100u ; mostly PMOS at 1.925 V, 140 Ohm at ss_hot

* top plate to VCM in phase 1, to the summing node in phase 2
* Keep the VCM switch small. The share of its channel charge that stays on Cs1 depends on the
* input switch resistance, which makes the sampled charge depend on the input.
Xscm_p topp VCM P1 P1B VDD VSS int1_sw wn=10u wp=5u ; 600 Ohm at ss_hot, ample for the 25 ns of phase 1
Xscm_n topn VCM P1 P1B VDD VSS int1_sw wn=10u wp=5u ; same as the P side
Xssum_p topp sump P2 P2B VDD VSS int1_sw wn=56u wp=24u ; 120 Ohm at 1.5 V and ss_hot
Xssum_n topn sumn P2 P2B VDD VSS int1_sw wn=56u wp=24u ; same as the P side

* Cs1, four 0.25 pF units a side, top plate toward the summing node
XCs_p1 topp botp cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCs_p2 topp botp cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCs_p3 topp botp cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCs_p4 topp botp cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCs_n1 topn botn cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCs_n2 topn botn cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCs_n3 topn botn cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCs_n4 topn botn cap_cmim w=12.86u l=12.86u ; 0.25 pF unit

* Ci1, twelve 0.25 pF units a side
* OUTP falls when sump rises, so OUTP feeds back to sump, where the P-side Cs1 also lands.
XCi_p1 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p2 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p3 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p4 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p5 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p6 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p7 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p8 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p9 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p10 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p11 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_p12 sump OUTP cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n1 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n2 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n3 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n4 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n5 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n6 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n7 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n8 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n9 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n10 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n11 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit
XCi_n12 sumn OUTN cap_cmim w=12.86u l=12.86u ; 0.25 pF unit

* common-mode feedback
Xcmfb VDD VSS OUTP OUTN cmc VCM VBN P1 P1B P2 P2B int1_cmfb

.ends int1_sc

* Folded-cascode OTA, OUTP - OUTN = A (INP - INN)
.subckt int1_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC

* input pair and tail
XMtail tail VBN VSS VSS sg13_hv_nmos w=80u l=1u ng=8 ; 0.4 mA at 5 uA/um, 200 V/us of 20% to 80% slew at ss_hot
XMin_p foldn INP tail VSS sg13_hv_nmos w=150u l=0.7u ng=10 ; gm/Id about 11 at ss_hot. At l=0.5u the kit's 3 nm length mismatch alone gave 1.7 mV of offset a device
XMin_n foldp INN tail VSS sg13_hv_nmos w=150u l=0.7u ng=10 ; same as its partner

* folding current sources
XMsrc_p foldp VBP VDD VDD sg13_hv_pmos w=408u l=2u ng=16 ; 0.46 mA, above the full tail so the cascode never starves. l=2u carries 1.13 uA/um and halves the offset from length mismatch
XMsrc_n foldn VBP VDD VDD sg13_hv_pmos w=408u l=2u ng=16 ; same as its partner

* PMOS cascodes
XMcp_p OUTP VBPC foldp VDD sg13_hv_pmos w=104u l=0.5u ng=8 ; 0.26 mA at 2.5 uA/um. Short for a high fold-node pole, wide so the source keeps 0.1 V more
XMcp_n OUTN VBPC foldn VDD sg13_hv_pmos w=104u l=0.5u ng=8 ; same as its partner

* NMOS cascodes and sinks, sinks steered by the CMFB
XMcn_p OUTP VBNC snkp VSS sg13_hv_nmos w=104u l=1u ng=8 ; 0.26 mA at 2.5 uA/um. Twice the sink's W/L, so the sink keeps 0.1 V more
XMcn_n OUTN VBNC snkn VSS sg13_hv_nmos w=104u l=1u ng=8 ; same as its partner
XMsnk_p snkp CMC VSS VSS sg13_hv_nmos w=96u l=2u ng=8 ; 0.26 mA with CMC within 17 mV of VBN at every corner. l=2u halves its share of the offset
XMsnk_n snkn CMC VSS VSS sg13_hv_nmos w=96u l=2u ng=8 ; same as its partner
.ends int1_ota

* Switched-capacitor CMFB
* The refresh caps are charged to VCM - VBN in phase 1 and placed beside the sense caps in phase 2.
.subckt int1_cmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B

* sense caps
XCsen_p OUTP CMC cap_cmim w=7u l=7u ; 75 fF, small beside the 0.8 pF the output already drives
XCsen_n OUTN CMC cap_cmim w=7u l=7u ; 75 fF

* refresh caps and their switches
XCref_p refpa refpb cap_cmim w=7u l=7u ; 75 fF. Equal to the sense cap, so the CM error halves each cycle
XCref_n refna refnb cap_cmim w=7u l=7u ; 75 fF
Xsa_p1 refpa VCM P1 P1B VDD VSS int1_sw wn=2u wp=4u ; small cap, small switch
Xsb_p1 refpb VBN P1 P1B VDD VSS int1_sw wn=2u wp=4u ; small cap, small switch
Xsa_p2 refpa OUTP P2 P2B VDD VSS int1_sw wn=2u wp=4u ; small cap, small switch
Xsb_p2 refpb CMC P2 P2B VDD VSS int1_sw wn=2u wp=4u ; small cap, small switch
Xsa_n1 refna VCM P1 P1B VDD VSS int1_sw wn=2u wp=4u ; small cap, small switch
Xsb_n1 refnb VBN P1 P1B VDD VSS int1_sw wn=2u wp=4u ; small cap, small switch
Xsa_n2 refna OUTN P2 P2B VDD VSS int1_sw wn=2u wp=4u ; small cap, small switch
Xsb_n2 refnb CMC P2 P2B VDD VSS int1_sw wn=2u wp=4u ; small cap, small switch

.ends int1_cmfb

* Transmission gate, on while EN is high
.subckt int1_sw A B EN ENB VDD VSS wn=10u wp=10u
XMn A EN B VSS sg13_hv_nmos w={wn} l=0.45u ng=2 ; shortest hv NMOS
XMp A ENB B VDD sg13_hv_pmos w={wp} l=0.4u ng=2 ; shortest hv PMOS
.ends int1_sw
