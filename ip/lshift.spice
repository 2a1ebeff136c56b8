* Iglisma output level shifter

.subckt lshift VDDD VSS IN OUT

* The first inverter is split into two skewed halves. With sg13_hv devices on VDDD, Vtn + |Vtp|
* exceeds VDDD, so an output stage on one gate node floats mid-swing, and the gate edge then
* couples into OUT about 180 mV above VDDD at tt. Skewing the halves turns the incoming output device on
* before the outgoing one lets go.

* drive the NMOS gate, early rise and late fall
xpa mid_n IN VDDD VDDD sg13_hv_pmos w=8u l=0.4u ng=2 ; only VDDD - IN of gate, wide so mid_n rises ahead of mid_p
xna mid_n IN VSS VSS sg13_hv_nmos w=1u l=1u ; long, so mid_n falls after mid_p
cw_mid_n mid_n VSS 5f

* drive the PMOS gate, late rise and early fall
xpb mid_p IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u ; narrow, so mid_p rises after mid_n
xnb mid_p IN VSS VSS sg13_hv_nmos w=2u l=0.45u ; full VDD of gate, turns xp2 on first for a rising input
cw_mid_p mid_p VSS 5f

* drive the load
xp2 OUT mid_p VDDD VDDD sg13_hv_pmos w=12u l=0.4u ng=2 ; 1.08 V of gate at ss_cold, rises in 0.3 ns into 20 fF
xn2 OUT mid_n VSS VSS sg13_hv_nmos w=4u l=0.45u ; a third of xp2, holds the overshoot near 30 mV at ff_hot
cw_out OUT VSS 10f

.ends lshift
