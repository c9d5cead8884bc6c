* ----------------------------------------------------------------------------
* rosum_lcafa1_1.cdl   LCAFA1 approximate full adder schematic
* ----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout.
* SUM = A^B^C and COUT = C. XN = XNOR(A, B) and its complement X steer two
* transmission gates that pass Cb = C while XN is high and Cn2 = !C while X
* is high. Cb and Cn2 come from two inverters after the C inverter, whose
* output Cn also drives the COUT inverter.

.SUBCKT rosum_lcafa1_1 A B C SUM COUT VDD VSS
*.PININFO A:I B:I C:I SUM:O COUT:O VDD:B VSS:B

* M = NAND(A, B)
MN0 M  B  s   VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN1 s  A  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP0 M  B  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP1 M  A  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* XN = !((A + B) M) = XNOR(A, B)
MN2 XN M  r   VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN3 r  A  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN4 r  B  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 q  A  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP3 XN B  q   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP4 XN M  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* X = !XN for the gates
MN5 X  XN VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP5 X  XN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* transmission gate on while XN is high (A = B), passing Cb
MN6 SUM XN Cb VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 SUM X  Cb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* transmission gate on while X is high, passing Cn2
MN7 SUM X  Cn2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP7 SUM XN Cn2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* data inverters: Cb = !Cn, Cn2 = !Cb
MN8 Cb  Cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP8 Cb  Cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN9 Cn2 Cb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 Cn2 Cb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* C inverter, COUT inverter
MN10 Cn   C  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP10 Cn   C  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN11 COUT Cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP11 COUT Cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
