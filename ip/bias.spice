* Iglisma bias

* VBN and VBNC: sg13_hv_nmos, l=1u, about 5 uA per um of width (the w=4u diode carries IREF = 20 uA)
* VBP and VBPC: sg13_hv_pmos, l=1u, 2.5 uA per um of width

.subckt bias VDD VSS IREF VBP VBPC VBN VBNC

* NMOS reference with its cascode
* The resistor puts VBNC 0.52 V above VBN, which leaves the reference diode 0.15 V or more above
* its saturation voltage at every corner.
XRN IREF VBN VSS rppd w=1u l=97u b=0 ; 26 kOhm, 0.52 V at 20 uA
XRNC IREF VBNC VSS rppd w=1u l=2u b=0 ; joins the IREF pin to the VBNC port, carries no DC current
XMN0C VBN IREF nref VSS sg13_hv_nmos w=8u l=1u ng=2 ; twice the diode width, keeps the diode 0.06 V further into saturation
XMN0 nref VBN VSS VSS sg13_hv_nmos w=4u l=1u ng=1 ; diode of the bias contract, 20 uA

* PMOS reference fed by an NMOS copy of IREF
XMN1C VBPC VBNC nmir VSS sg13_hv_nmos w=8u l=1u ng=2 ; same as the reference cascode, so the copy sees the reference Vds
XMN1 nmir VBN VSS VSS sg13_hv_nmos w=4u l=1u ng=1 ; 20 uA copy
XRP VBP VBPC VSS rppd w=1u l=108u b=0 ; 29 kOhm, puts VBPC 0.58 V below VBP and the PMOS diode 0.13 V or more into saturation
XMP0C VBP VBPC pref VDD sg13_hv_pmos w=16u l=1u ng=2 ; twice the diode width, keeps the diode 0.08 V further into saturation
XMP0 pref VBP VDD VDD sg13_hv_pmos w=8u l=1u ng=1 ; diode, 20 uA at 2.5 uA per um

.ends bias
