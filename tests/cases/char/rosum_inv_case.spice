* ----------------------------------------------------------------------------
* rosum_inv_case.spice   extracted inverter with a continued port list
* ----------------------------------------------------------------------------
.subckt rosum_inv_case A Y
+ VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 A VSS 1.7806e-16
Cw1 Y VSS 2.1734e-16
.ends rosum_inv_case
