* ----------------------------------------------------------------------------
* rosum_maj3_1.cdl   majority cell schematic
* ----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout.
* X = AB + BC + CA = P ? C : A with P = A^B. XN = XNOR(A, B) and its
* complement P steer a pair of transmission gates that forms Y = P ? Cn : M,
* where M = NAND(A, B) equals !A whenever A = B, and X is an inverter of Y
* with the widths of sg13g2_inv_1, drawn as two fingers.

.SUBCKT rosum_maj3_1 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B

* M = NAND(A, B)
MN0 M  B  s   VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN1 s  A  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP0 M  B  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP1 M  A  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* XN = !((A + B) M)
MN2 XN M  r   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 r  A  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN4 r  B  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 q  A  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP3 XN B  q   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP4 XN M  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* P = !XN
MN5 P  XN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP5 P  XN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* Cn = !C
MN6 Cn C  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP6 Cn C  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* Y = P ? Cn : M
MN7 Y  P  Cn VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP7 Y  XN Cn VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN8 Y  XN M  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP8 Y  P  M  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* output inverter
MN9  X Y VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MN10 X Y VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MP9  X Y VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
MP10 X Y VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1 m=1
.ENDS
