* ----------------------------------------------------------------------------
* rosum_xor2tg_1.cdl   transmission-gate XOR2 schematic
* ----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout.
* X = B ? !A : A. An and Ab drive the two transmission gates, and Bn is the
* complement of B for their gates.

.SUBCKT rosum_xor2tg_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B

* input inverters
MN0 An A  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 An A  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Ab An VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Ab An VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 Bn B  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 Bn B  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* transmission gate on while B is high
MN3 X  B  An VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 X  Bn An VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* transmission gate on while B is low
MN4 X  Bn Ab VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 X  B  Ab VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
