* ----------------------------------------------------------------------------
* rosum_ha_1.cdl   half adder schematic
* ----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout.
* SUM = A^B and COUT = AB. The XNOR of the LCAFA cells gives XN and, inside
* it, M = NAND(A, B). SUM is an inverter of XN and COUT an inverter of M,
* both with the widths of sg13g2_inv_1, so each output has its own stage.

.SUBCKT rosum_ha_1 A B SUM COUT VDD VSS
*.PININFO A:I B:I SUM:O COUT:O VDD:B VSS:B

* M = NAND(A, B)
MN0 M  B  s   VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN1 s  A  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP0 M  B  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP1 M  A  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* XN = !((A + B) M)
MN2 XN M  r   VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN3 r  A  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN4 r  B  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 q  A  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP3 XN B  q   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP4 XN M  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* output inverters
MN5 SUM  XN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 SUM  XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN6 COUT M  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 COUT M  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
