* Iglisma comparator

.subckt comparator VDD VSS INP INN P1 P1B VBN Q QB

* amplify ahead of the latch
xpre INP INN pre_p pre_n VDD VSS VBN comparator_preamp

* decide on the rising P1
xlatch pre_p pre_n out_p out_n P1 P1B VDD VSS comparator_latch

* hold the decision
xhold out_p out_n Q QB VDD VSS comparator_hold

.ends comparator


* preamp: resistor-loaded NMOS pair, gain 6 to 8, output common mode 2.2 to 2.9 V
.subckt comparator_preamp INP INN OUTP OUTN VDD VSS VBN

* bias the pair
xtail tail VBN VSS VSS sg13_hv_nmos w=16u l=1u ng=2 ; 80 uA with the bench replica of VBN, most of the 0.1 mA budget
cw_tail tail VSS 10f

* steer the tail current
xinp OUTN INP tail VSS sg13_hv_nmos w=32u l=1u ng=4 ; 32 um2 for 1.2 mV sigma each, 1.25 uA/um keeps gm/Id near 10
xinn OUTP INN tail VSS sg13_hv_nmos w=32u l=1u ng=4 ; matches xinp

* load with rppd
xloadp VDD OUTP VSS rppd w=0.5u l=36u b=0 ; 18 kOhm drops 0.75 V at 40 uA, so the latch pair keeps 2.2 V of gate at 3.0 V
xloadn VDD OUTN VSS rppd w=0.5u l=36u b=0 ; matches xloadp
cw_outp OUTP VSS 10f
cw_outn OUTN VSS 10f

.ends comparator_preamp


* double-tail latch: stage 1 integrates while P1 is high, stage 2 regenerates from ground
.subckt comparator_latch INP INN OUTP OUTN CLK CLKB VDD VSS

* integrate in stage 1
xtail1 tail1 CLK VSS VSS sg13_hv_nmos w=1u l=1u ; slows stage 1 so the int nodes still steer stage 2 as it starts
xin1 int_n INP tail1 VSS sg13_hv_nmos w=6u l=0.5u ; 3 um2, its 4 mV sigma is divided by the preamp gain
xin2 int_p INN tail1 VSS sg13_hv_nmos w=6u l=0.5u ; matches xin1
cw_tail1 tail1 VSS 5f

* reset stage 1 in phase 2
xrst1 int_n CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ; charges 25 fF to VDD well within phase 2
xrst2 int_p CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ; matches xrst1
cw_int_n int_n VSS 10f
cw_int_p int_p VSS 10f

* power stage 2 in phase 1
xtail2 tail2 CLKB VDD VDD sg13_hv_pmos w=4u l=0.4u ; regeneration current, wide to keep tail2 near VDD

* regenerate
xp1 OUTP OUTN tail2 VDD sg13_hv_pmos w=2u l=0.4u ; pulls the winning side up
xp2 OUTN OUTP tail2 VDD sg13_hv_pmos w=2u l=0.4u ; matches xp1
xn1 OUTP OUTN VSS VSS sg13_hv_nmos w=1u l=0.45u ; regeneration gm, small to limit the load on OUTP
xn2 OUTN OUTP VSS VSS sg13_hv_nmos w=1u l=0.45u ; matches xn1

* hand over from stage 1
xh1 OUTP int_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; releases OUTP first when int_n falls first
xh2 OUTN int_p VSS VSS sg13_hv_nmos w=1u l=0.45u ; matches xh1
cw_outp OUTP VSS 10f
cw_outn OUTN VSS 10f
cw_tail2 tail2 VSS 5f

.ends comparator_latch


* buffered NAND set-reset latch
.subckt comparator_hold S R Q QB VDD VSS

* buffer the latch outputs
* Inverters give both latch outputs the same load whatever the held state. Driving the set-reset
* gates directly let that state tip decisions near zero input at ff_hot.
xsip set_n S VDD VDD sg13_hv_pmos w=3u l=0.4u ; strong pull-up puts the threshold above the latch's common-mode rise
xsin set_n S VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; weak pull-down, same reason
xrip reset_n R VDD VDD sg13_hv_pmos w=3u l=0.4u ; as xsip
xrin reset_n R VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; as xsin
cw_set_n set_n VSS 5f
cw_reset_n reset_n VSS 5f

* set on set_n
xsp1 q_hold set_n VDD VDD sg13_hv_pmos w=1u l=0.4u ; drives only the other NAND and one buffer
xsp2 q_hold qb_hold VDD VDD sg13_hv_pmos w=1u l=0.4u ; matches xsp1
xsn1 q_hold set_n mid_s VSS sg13_hv_nmos w=1u l=0.45u ; two in series
xsn2 mid_s qb_hold VSS VSS sg13_hv_nmos w=1u l=0.45u ; matches xsn1

* reset on reset_n
xrp1 qb_hold reset_n VDD VDD sg13_hv_pmos w=1u l=0.4u ; as xsp1
xrp2 qb_hold q_hold VDD VDD sg13_hv_pmos w=1u l=0.4u ; as xsp2
xrn1 qb_hold reset_n mid_r VSS sg13_hv_nmos w=1u l=0.45u ; as xsn1
xrn2 mid_r q_hold VSS VSS sg13_hv_nmos w=1u l=0.45u ; as xsn2
cw_q_hold q_hold VSS 5f
cw_qb_hold qb_hold VSS 5f

* drive Q and QB
xqp Q qb_hold VDD VDD sg13_hv_pmos w=4u l=0.4u ; 60 fF in about 0.3 ns at ss_hot
xqn Q qb_hold VSS VSS sg13_hv_nmos w=2u l=0.45u ; 60 fF in about 0.3 ns at ss_hot
xqbp QB q_hold VDD VDD sg13_hv_pmos w=4u l=0.4u ; as xqp
xqbn QB q_hold VSS VSS sg13_hv_nmos w=2u l=0.45u ; as xqn
cw_q Q VSS 10f
cw_qb QB VSS 10f

.ends comparator_hold
