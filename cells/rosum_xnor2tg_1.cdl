* ----------------------------------------------------------------------------
* rosum_xnor2tg_1.cdl   transmission-gate XNOR2 schematic
* ----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout.
* Y = B ? A : !A. Ab and An drive the two transmission gates, and Bn is the
* complement of B for their gates.

.SUBCKT rosum_xnor2tg_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* input inverters
MN0 An A  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 An A  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Ab An VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Ab An VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 Bn B  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 Bn B  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* transmission gate on while B is high
MN3 Y  B  Ab VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 Y  Bn Ab VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* transmission gate on while B is low
MN4 Y  Bn An VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 Y  B  An VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
