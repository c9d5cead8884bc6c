* ----------------------------------------------------------------------------
* rosum_lcafa3_1.cdl   LCAFA3 approximate full adder schematic
* ----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout.
* SUM = C ? 1 : X with X = A^B, so SUM = (A^B) | C, and COUT = C.
* Transmission gates steered by C and Cn pass VDD while C is high and X while
* C is low. X comes from an inverter on XN = XNOR(A, B). COUT is C through two inverters of its own, Cn2 and the
* COUT inverter, so that the SUM load does not reach it through the gates'
* Cn (DR-8).

.SUBCKT rosum_lcafa3_1 A B C SUM COUT VDD VSS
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

* X = !XN, data of the C-low gate
MN5 X  XN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 X  XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* transmission gate on while C is high, passing VDD
MN6 SUM C  VDD VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 SUM Cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* transmission gate on while C is low, passing X
MN7 SUM Cn X  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP7 SUM C  X  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* C inverter for the gates; Cn2 inverter and COUT inverter for COUT
MN8 Cn   C  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP8 Cn   C  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN10 Cn2  C   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP10 Cn2  C   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN9 COUT Cn2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 COUT Cn2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
