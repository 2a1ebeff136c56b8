* Two-phase clock generator

.subckt clkgen VDD VSS CLK Q QB P1 P1B P1D P1DB P2 P2B P2D P2DB R1 R1B R0 R0B

* buffer the clock input
XMin_n clkb CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ; small load on the 50 ohm clock line
XMin_p clkb CLK VDD VDD sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for a mid-rail threshold
XMbuf_n clkt clkb VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives one NOR input only
XMbuf_p clkt clkb VDD VDD sg13_hv_pmos w=2u l=0.4u ; twice the NMOS for a mid-rail threshold

* request phase 1 once P2D has fallen
XMn1a x1 clkb VSS VSS sg13_hv_nmos w=1u l=0.45u ; ends phase 1 within one gate of CLK falling
XMn1b x1 f2 VSS VSS sg13_hv_nmos w=1u l=0.45u ; same as its partner
XMp1a s1 clkb VDD VDD sg13_hv_pmos w=4u l=0.4u ; stack of two, four times the NMOS
XMp1b x1 f2 s1 VDD sg13_hv_pmos w=4u l=0.4u ; stack of two, four times the NMOS

* request phase 2 once P1D has fallen
XMn2a x2 clkt VSS VSS sg13_hv_nmos w=1u l=0.45u ; ends phase 2 within one gate of CLK rising
XMn2b x2 f1 VSS VSS sg13_hv_nmos w=1u l=0.45u ; same as its partner
XMp2a s2 clkt VDD VDD sg13_hv_pmos w=4u l=0.4u ; stack of two, four times the NMOS
XMp2b x2 f1 s2 VDD sg13_hv_pmos w=4u l=0.4u ; stack of two, four times the NMOS

* delay the requests for P1D and P2D
Xd1 VDD VSS x1 x1d clkgen_delay
Xd2 VDD VSS x2 x2d clkgen_delay

* watch the delayed phases at the ports
* The feedback is taken from the loaded P1D and P2D nets, so the other phase waits for the
* real falling edge and not for an internal copy of it.
Xh1 VDD VSS P1D f1 clkgen_hold
Xh2 VDD VSS P2D f2 clkgen_hold

* drive the phases
Xo_p1 VDD VSS x1 VDD P1 P1B clkgen_drive
Xo_p1d VDD VSS x1d VDD P1D P1DB clkgen_drive
Xo_p2 VDD VSS x2 VDD P2 P2B clkgen_drive
Xo_p2d VDD VSS x2d VDD P2D P2DB clkgen_drive

* drive the reference select
* R1 and R0 use the full driver on their lighter load, so they fall before P2D, which is the
* signal that the phase 1 request waits for.
Xo_r1 VDD VSS x2d Q R1 R1B clkgen_drive
Xo_r0 VDD VSS x2d QB R0 R0B clkgen_drive

* add wire loads
* P1D and P2D carry 10 fF more because they also run back to the feedback gates.
cw_p1 P1 VSS 30f
cw_p1b P1B VSS 30f
cw_p1d P1D VSS 40f
cw_p1db P1DB VSS 30f
cw_p2 P2 VSS 30f
cw_p2b P2B VSS 30f
cw_p2d P2D VSS 40f
cw_p2db P2DB VSS 30f
cw_r1 R1 VSS 30f
cw_r1b R1B VSS 30f
cw_r0 R0 VSS 30f
cw_r0b R0B VSS 30f
.ends clkgen

* Delayed phase request
.subckt clkgen_delay VDD VSS A Y
XMn1 m1 A VSS VSS sg13_hv_nmos w=0.5u l=0.95u ; long channel, three stages give 0.7 ns at tt
XMp1 m1 A VDD VDD sg13_hv_pmos w=1.5u l=0.95u ; three times the NMOS for equal edges
XMn2 m2 m1 VSS VSS sg13_hv_nmos w=0.5u l=0.95u ; long channel, three stages give 0.7 ns at tt
XMp2 m2 m1 VDD VDD sg13_hv_pmos w=1.5u l=0.95u ; three times the NMOS for equal edges
XMn3 m3 m2 VSS VSS sg13_hv_nmos w=0.5u l=0.95u ; long channel, three stages give 0.7 ns at tt
XMp3 m3 m2 VDD VDD sg13_hv_pmos w=1.5u l=0.95u ; three times the NMOS for equal edges
XMn4 Y m3 VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives up to three NAND inputs with a sharp edge
XMp4 Y m3 VDD VDD sg13_hv_pmos w=2.5u l=0.4u ; balanced rise and fall
.ends clkgen_delay

* Feedback delay
.subckt clkgen_hold VDD VSS A Y
XMn1 m A VSS VSS sg13_hv_nmos w=0.5u l=1.35u ; long channel, sets 1.5 ns of non-overlap at tt
XMp1 m A VDD VDD sg13_hv_pmos w=1.5u l=1.35u ; three times the NMOS for equal edges
XMn2 Y m VSS VSS sg13_hv_nmos w=0.5u l=1.35u ; long channel, sets 1.5 ns of non-overlap at tt
XMp2 Y m VDD VDD sg13_hv_pmos w=1.5u l=1.35u ; three times the NMOS for equal edges
.ends clkgen_hold

* Output pair, OUT = A and EN, OUTB its complement
* size scales every width, for stage 2's lighter loads; the reasons below hold at size 1.
.subckt clkgen_drive VDD VSS A EN OUT OUTB size=1

* gate the request
XMg_na n A g VSS sg13_hv_nmos w={2u*size} l=0.45u ; stack of two, twice the inverter NMOS
XMg_nb g EN VSS VSS sg13_hv_nmos w={2u*size} l=0.45u ; stack of two, twice the inverter NMOS
XMg_pa n A VDD VDD sg13_hv_pmos w={2u*size} l=0.4u ; one PMOS pulls up at a time
XMg_pb n EN VDD VDD sg13_hv_pmos w={2u*size} l=0.4u ; one PMOS pulls up at a time

* split into true and complement
XMs_n t n VSS VSS sg13_hv_nmos w={1u*size} l=0.45u ; fan-out of about three into the pre-driver
XMs_p t n VDD VDD sg13_hv_pmos w={2.5u*size} l=0.4u ; balanced rise and fall
XMt_n n VDD c VSS sg13_hv_nmos w={1u*size} l=0.45u ; always on, stands in for the split inverter's delay
XMt_p n VSS c VDD sg13_hv_pmos w={2.5u*size} l=0.4u ; always on, stands in for the split inverter's delay

* drive the output stage
XMq_tn tb t VSS VSS sg13_hv_nmos w={3u*size} l=0.45u ; fan-out of about three into the driver
XMq_tp tb t VDD VDD sg13_hv_pmos w={7.5u*size} l=0.4u ; balanced rise and fall
XMq_cn cb c VSS VSS sg13_hv_nmos w={3u*size} l=0.45u ; fan-out of about three into the driver
XMq_cp cb c VDD VDD sg13_hv_pmos w={7.5u*size} l=0.4u ; balanced rise and fall

* drive the loads
XMd_tn OUT tb VSS VSS sg13_hv_nmos w={8u*size} l=0.45u ; 0.7 ns fall into 0.53 pF at ss_hot, margin for the real gates
XMd_tp OUT tb VDD VDD sg13_hv_pmos w={20u*size} l=0.4u ; 0.7 ns rise into 0.53 pF at ss_hot, margin for the real gates
XMd_cn OUTB cb VSS VSS sg13_hv_nmos w={8u*size} l=0.45u ; 0.7 ns fall into 0.53 pF at ss_hot, margin for the real gates
XMd_cp OUTB cb VDD VDD sg13_hv_pmos w={20u*size} l=0.4u ; 0.7 ns rise into 0.53 pF at ss_hot, margin for the real gates
.ends clkgen_drive
