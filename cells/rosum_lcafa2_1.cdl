* ----------------------------------------------------------------------------
* rosum_lcafa2_1.cdl   LCAFA2 approximate full adder schematic
* ----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout.
* SUM = C ? !B : A^B and COUT = C. Transmission gates steered by C and Cn pass
* Bn while C is high and X = XNOR(A, Bn) = A^B while C is low. COUT is C
* through two inverters of its own, Cn2 and the COUT inverter, so that the
* SUM load does not reach it through the gates' Cn (DR-8).

.SUBCKT rosum_lcafa2_1 A B C SUM COUT VDD VSS
*.PININFO A:I B:I C:I SUM:O COUT:O VDD:B VSS:B

* B inverter, data of the C-high gate and input of the XNOR
MN0 Bn B  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP0 Bn B  VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1

* M = NAND(A, Bn)
MN1 M  Bn s   VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN2 s  A  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP1 M  Bn VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP2 M  A  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* X = !((A + Bn) M) = A^B
MN3 X  M  r   VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN4 r  A  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN5 r  Bn VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP3 q  A  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP4 X  Bn q   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP5 X  M  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* transmission gate on while C is low, passing X
MN6 SUM Cn X  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 SUM C  X  VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* transmission gate on while C is high, passing Bn
MN7 SUM C  Bn VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP7 SUM Cn Bn VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* C inverter for the gates; Cn2 inverter and COUT inverter for COUT
MN8 Cn   C  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP8 Cn   C  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN10 Cn2  C   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP10 Cn2  C   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN9 COUT Cn2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 COUT Cn2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
