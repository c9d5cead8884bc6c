* ----------------------------------------------------------------------------
* rosum_fa_2.cdl   exact full adder schematic, twice the drive
* ----------------------------------------------------------------------------
* Written from the circuit, never extracted from the layout.
* SUM = A^B^C and COUT = AB + BC + CA. XN = XNOR(A, B) and its complement X,
* from two inverters X1 and X2, steer two pairs of transmission gates:
* SUMN = X ? Cb : Cn and COUTN = X ? Cn : M, where M = NAND(A, B) equals !A
* whenever A = B. The circuit is that of rosum_fa_1 with output inverters of
* twice the drive, each written as its two fingers: SUM twice sg13g2_inv_1,
* COUT of 0.70 um and 1.00 um fingers, the widest that the poly lanes above
* and below it leave. No output is driven through a transmission gate, and
* neither output load reaches the other (DR-8).

.SUBCKT rosum_fa_2 A B C SUM COUT VDD VSS
*.PININFO A:I B:I C:I SUM:O COUT:O VDD:B VSS:B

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

* X1 = X2 = !XN
MN5 X1 XN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP5 X1 XN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN6 X2 XN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP6 X2 XN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* Cn = !C, Cb = !Cn
MN7 Cn C  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP7 Cn C  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN8 Cb Cn VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP8 Cb Cn VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* SUMN = X ? Cb : Cn
MN9  SUMN X2 Cb VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP9  SUMN XN Cb VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN10 SUMN XN Cn VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP10 SUMN X2 Cn VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* COUTN = X ? Cn : M
MN11 COUTN X1 Cn VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP11 COUTN XN Cn VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN12 COUTN XN M  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP12 COUTN X1 M  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* output inverters
MN13 SUM  SUMN  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN16 SUM  SUMN  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP13 SUM  SUMN  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP16 SUM  SUMN  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN14 COUT COUTN VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MN15 COUT COUTN VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MP14 COUT COUTN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP15 COUT COUTN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS
