* Iglisma third integrator

* The amplifier and the switched-capacitor network are separate cells, so a testbench can
* insert a loop-gain probe between them. MODE high runs the cell, MODE low turns its bias off and
* holds its outputs at VCM.
.subckt int3 VDD VSS X2P X2N VREFP VREFN VCM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ R1 R1B R0 R0B R1_2 R1_2B R0_2 R0_2B VBP VBPC VBN VBNC MODE
Xota VDD VSS sumn sump OUTP OUTN cmc VBP VBPC VBN VBNC MODE int3_ota
Xsc VDD VSS X2P X2N VREFP VREFN VCM OUTP OUTN sump sumn cmc P1 P1B P1D P1DB P2 P2B P2D P2DB
+ R1 R1B R0 R0B R1_2 R1_2B R0_2 R0_2B VBN MODE int3_sc
.ends int3

* Switches, capacitors and CMFB around the amplifier
* Every branch is built from 25 fF units: x2 15, v1 2, v2 16 and Ci3 80. The x2 and v1 branches
* must stay in the ratio a1 c2 = 2/15 for stage 1's error to cancel.
.subckt int3_sc VDD VSS X2P X2N VREFP VREFN VCM OUTP OUTN SUMP SUMN CMC P1 P1B P1D P1DB
+ P2 P2B P2D P2DB R1 R1B R0 R0B R1_2 R1_2B R0_2 R0_2B VBN MODE

* x2 sampling, bottom plate
Xsin_p X2P botp P1D P1DB VDD VSS int3_sw wn=6u wp=10u ; about 1.2 kOhm at 2 V and ss_hot, 0.45 ns with 375 fF
Xsin_n X2N botn P1D P1DB VDD VSS int3_sw wn=6u wp=10u ; same as the P side

* x2 branch bottom plate to VCM in phase 2
Xsbcm_p botp VCM P2D P2DB VDD VSS int3_sw wn=8u wp=4u ; about 740 Ohm at 1.5 V and ss_hot
Xsbcm_n botn VCM P2D P2DB VDD VSS int3_sw wn=8u wp=4u ; same as the P side

* v1 branch bottom plate at VCM in phase 1
Xsd1cm_p dac1p VCM P1D P1DB VDD VSS int3_sw wn=2u wp=1u ; 50 fF, smallest useful switch
Xsd1cm_n dac1n VCM P1D P1DB VDD VSS int3_sw wn=2u wp=1u ; same as the P side

* v1 reference selection from stage 1
* R1 (v1 = +1) takes the P side to VREFP and the N side to VREFN.
Xsr1p_p VREFP dac1p R1 R1B VDD VSS int3_sw wn=1u wp=4u ; mostly PMOS at 1.925 V, 50 fF only
Xsr1n_p VREFN dac1p R0 R0B VDD VSS int3_sw wn=2u wp=1u ; mostly NMOS at 1.075 V, 50 fF only
Xsr1n_n VREFN dac1n R1 R1B VDD VSS int3_sw wn=2u wp=1u ; mostly NMOS at 1.075 V, 50 fF only
Xsr1p_n VREFP dac1n R0 R0B VDD VSS int3_sw wn=1u wp=4u ; mostly PMOS at 1.925 V, 50 fF only

* v2 branch bottom plate at VCM in phase 1
Xsd2cm_p dac2p VCM P1D P1DB VDD VSS int3_sw wn=10u wp=5u ; as int2's DAC for the same 400 fF
Xsd2cm_n dac2n VCM P1D P1DB VDD VSS int3_sw wn=10u wp=5u ; same as the P side

* v2 reference selection from stage 2
Xsr2p_p VREFP dac2p R1_2 R1_2B VDD VSS int3_sw wn=4u wp=24u ; mostly PMOS at 1.925 V, about 540 Ohm at ss_hot
Xsr2n_p VREFN dac2p R0_2 R0_2B VDD VSS int3_sw wn=10u wp=4u ; mostly NMOS at 1.075 V, about 350 Ohm at ss_hot
Xsr2n_n VREFN dac2n R1_2 R1_2B VDD VSS int3_sw wn=10u wp=4u ; mostly NMOS at 1.075 V, about 350 Ohm at ss_hot
Xsr2p_n VREFP dac2n R0_2 R0_2B VDD VSS int3_sw wn=4u wp=24u ; mostly PMOS at 1.925 V, about 540 Ohm at ss_hot

* shared top plate of the three branches, to VCM in phase 1 and to the summing node in phase 2
Xstcm_p topp VCM P1 P1B VDD VSS int3_sw wn=16u wp=8u ; about 370 Ohm at 1.5 V and ss_hot for 825 fF
Xstcm_n topn VCM P1 P1B VDD VSS int3_sw wn=16u wp=8u ; same as the P side
Xstsum_p topp SUMP P2 P2B VDD VSS int3_sw wn=16u wp=8u ; about 370 Ohm, pole of 825 fF near 500 MHz
Xstsum_n topn SUMN P2 P2B VDD VSS int3_sw wn=16u wp=8u ; same as the P side

* x2 branch, fifteen units a side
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

* v1 branch, two units a side
XCd1_p1 topp dac1p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd1_p2 topp dac1p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd1_n1 topn dac1n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd1_n2 topn dac1n cap_cmim w=4.03u l=4.03u ; 25 fF unit

* v2 branch, sixteen units a side
XCd2_p1 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p2 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p3 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p4 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p5 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p6 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p7 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p8 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p9 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p10 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p11 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p12 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p13 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p14 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p15 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_p16 topp dac2p cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n1 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n2 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n3 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n4 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n5 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n6 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n7 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n8 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n9 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n10 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n11 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n12 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n13 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n14 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n15 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCd2_n16 topn dac2n cap_cmim w=4.03u l=4.03u ; 25 fF unit

* Ci3, eighty units a side
* OUTP falls when SUMP rises, so OUTP feeds back to SUMP, where the P-side branches also land.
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
XCi_p26 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p27 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p28 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p29 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p30 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p31 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p32 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p33 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p34 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p35 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p36 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p37 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p38 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p39 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p40 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p41 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p42 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p43 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p44 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p45 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p46 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p47 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p48 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p49 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p50 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p51 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p52 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p53 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p54 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p55 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p56 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p57 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p58 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p59 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p60 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p61 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p62 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p63 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p64 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p65 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p66 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p67 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p68 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p69 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p70 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p71 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p72 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p73 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p74 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p75 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p76 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p77 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p78 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p79 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_p80 SUMP OUTP cap_cmim w=4.03u l=4.03u ; 25 fF unit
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
XCi_n26 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n27 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n28 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n29 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n30 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n31 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n32 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n33 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n34 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n35 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n36 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n37 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n38 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n39 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n40 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n41 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n42 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n43 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n44 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n45 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n46 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n47 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n48 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n49 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n50 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n51 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n52 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n53 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n54 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n55 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n56 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n57 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n58 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n59 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n60 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n61 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n62 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n63 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n64 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n65 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n66 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n67 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n68 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n69 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n70 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n71 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n72 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n73 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n74 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n75 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n76 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n77 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n78 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n79 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCi_n80 SUMN OUTN cap_cmim w=4.03u l=4.03u ; 25 fF unit

* common-mode feedback
Xcmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B int3_cmfb

* mode inverter
XMmi_n modeb MODE VSS VSS sg13_hv_nmos w=1u l=0.45u ; static load only
XMmi_p modeb MODE VDD VDD sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for a mid-rail threshold

* hold outputs and summing nodes at VCM while MODE is low
* The summing nodes are held too, so Ci starts empty when MODE rises.
Xsho_p OUTP VCM modeb MODE VDD VSS int3_sw wn=2u wp=2u ; sinks and sources are off, carries leakage only
Xsho_n OUTN VCM modeb MODE VDD VSS int3_sw wn=2u wp=2u ; same as the P side
Xshs_p SUMP VCM modeb MODE VDD VSS int3_sw wn=1u wp=1u ; smallest, to keep the summing node light
Xshs_n SUMN VCM modeb MODE VDD VSS int3_sw wn=1u wp=1u ; same as the P side

* wire loads and cmim bottom plates, estimated
cw_sump SUMP VSS 15f
cw_sumn SUMN VSS 15f
cw_topp topp VSS 15f
cw_topn topn VSS 15f
cw_botp botp VSS 10f
cw_botn botn VSS 10f
cw_dac1p dac1p VSS 5f
cw_dac1n dac1n VSS 5f
cw_dac2p dac2p VSS 10f
cw_dac2n dac2n VSS 10f
cw_outp OUTP VSS 30f
cw_outn OUTN VSS 30f
cw_cs_bot_p botp VSS 5f
cw_cs_bot_n botn VSS 5f
cw_cd1_bot_p dac1p VSS 1f
cw_cd1_bot_n dac1n VSS 1f
cw_cd2_bot_p dac2p VSS 5f
cw_cd2_bot_n dac2n VSS 5f
cw_ci_bot_p OUTP VSS 24f
cw_ci_bot_n OUTN VSS 24f
.ends int3_sc

* Folded-cascode OTA with a bias enable, OUTP - OUTN = A (INP - INN)
* With MODE low the tail and sink gates are pulled to VSS and the folding sources to VDD.
.subckt int3_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBNC MODE

* mode inverter
XMmi_n modeb MODE VSS VSS sg13_hv_nmos w=1u l=0.45u ; static load only
XMmi_p modeb MODE VDD VDD sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for a mid-rail threshold

* gate the bias lines
Xgbn VBN vbnl MODE modeb VDD VSS int3_sw wn=2u wp=2u ; tail gate only, no DC current
Xgbp VBP vbpl MODE modeb VDD VSS int3_sw wn=2u wp=2u ; source gates only, no DC current
Xgcm CMC cmg MODE modeb VDD VSS int3_sw wn=2u wp=2u ; about 1 kOhm, pole with the sink gates above 1 GHz
XMoff_bn vbnl modeb VSS VSS sg13_hv_nmos w=1u l=0.45u ; turns the tail off
XMoff_cm cmg modeb VSS VSS sg13_hv_nmos w=1u l=0.45u ; turns the sinks off
XMoff_bp vbpl MODE VDD VDD sg13_hv_pmos w=1u l=0.4u ; turns the folding sources off

* input pair and tail
* Every P2 step kicks the summing nodes by up to 0.4 V, so the OTA slews first. With a third of
* OTA2's current int3 transferred 2.9 % short at ss_hot, which leaks stage 1's error. Half of
* OTA2's current brings that under 0.4 %.
XMtail tail vbnl VSS VSS sg13_hv_nmos w=24u l=1u ng=3 ; 120 uA at 5 uA/um, half of OTA2's tail, for settling
XMin_p foldn INP tail VSS sg13_hv_nmos w=24u l=0.5u ng=3 ; 60 uA at OTA2's current density, same gm/Id
XMin_n foldp INN tail VSS sg13_hv_nmos w=24u l=0.5u ng=3 ; same as its partner

* folding current sources
XMsrc_p foldp vbpl VDD VDD sg13_hv_pmos w=54u l=1u ng=6 ; 135 uA at 2.5 uA/um, above the full tail as in OTA2
XMsrc_n foldn vbpl VDD VDD sg13_hv_pmos w=54u l=1u ng=6 ; same as its partner

* PMOS cascodes
XMcp_p OUTP VBPC foldp VDD sg13_hv_pmos w=18u l=0.5u ng=2 ; 75 uA, OTA2's density, short for a high fold-node pole
XMcp_n OUTN VBPC foldn VDD sg13_hv_pmos w=18u l=0.5u ng=2 ; same as its partner

* NMOS cascodes and sinks, sinks steered by the CMFB
XMcn_p OUTP VBNC snkp VSS sg13_hv_nmos w=15u l=1u ng=3 ; same width as the sink
XMcn_n OUTN VBNC snkn VSS sg13_hv_nmos w=15u l=1u ng=3 ; same as its partner
XMsnk_p snkp cmg VSS VSS sg13_hv_nmos w=15u l=1u ng=3 ; 75 uA at 5 uA/um with CMC at VBN
XMsnk_n snkn cmg VSS VSS sg13_hv_nmos w=15u l=1u ng=3 ; same as its partner
.ends int3_ota

* Switched-capacitor CMFB
* In phase 1 the refresh caps hold VCM - VBN, and in phase 2 they sit beside the sense caps.
.subckt int3_cmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B

* sense caps
XCsen_p CMC OUTP cap_cmim w=7u l=7u ; 75 fF, keeps CMC's divider against the sink gates above 0.5
XCsen_n CMC OUTN cap_cmim w=7u l=7u ; same as the P side

* refresh caps and their switches
XCref_p refpb refpa cap_cmim w=7u l=7u ; equal to the sense cap, removes half the CM error a cycle
XCref_n refnb refna cap_cmim w=7u l=7u ; same as the P side
Xsa_p1 refpa VCM P1 P1B VDD VSS int3_sw wn=2u wp=4u ; small cap, small switch
Xsb_p1 refpb VBN P1 P1B VDD VSS int3_sw wn=2u wp=4u ; small cap, small switch
Xsa_p2 refpa OUTP P2 P2B VDD VSS int3_sw wn=2u wp=4u ; small cap, small switch
Xsb_p2 refpb CMC P2 P2B VDD VSS int3_sw wn=2u wp=4u ; small cap, small switch
Xsa_n1 refna VCM P1 P1B VDD VSS int3_sw wn=2u wp=4u ; small cap, small switch
Xsb_n1 refnb VBN P1 P1B VDD VSS int3_sw wn=2u wp=4u ; small cap, small switch
Xsa_n2 refna OUTN P2 P2B VDD VSS int3_sw wn=2u wp=4u ; small cap, small switch
Xsb_n2 refnb CMC P2 P2B VDD VSS int3_sw wn=2u wp=4u ; small cap, small switch

* wire loads and cmim bottom plates, estimated
cw_cmc CMC VSS 10f
cw_refp refpa VSS 8f
cw_refn refna VSS 8f
cw_sen_bot_p OUTP VSS 2f
cw_sen_bot_n OUTN VSS 2f
.ends int3_cmfb

* Transmission gate, on while EN is high
.subckt int3_sw A B EN ENB VDD VSS wn=10u wp=10u
XMn A EN B VSS sg13_hv_nmos w={wn} l=0.45u ng=2 ; shortest hv NMOS
XMp A ENB B VDD sg13_hv_pmos w={wp} l=0.4u ng=2 ; shortest hv PMOS
.ends int3_sw
