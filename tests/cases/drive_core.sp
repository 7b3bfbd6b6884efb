* Extracted-style pcsa_core with the four first-stage roles: P2 in two
* fingers, N2 at L = 0.25 um, N3 at L = 0.32 um.
.subckt pcsa_core SEN LE BL BLB SL DOUT SEN_BUF VDD VSS
X0 q s1 VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u w=2u l=0.13u
X1 VDD s1 q VDD sg13_lv_pmos ad=0.38p pd=2.38u w=2u l=0.13u
X2 qb s0 VDD VDD sg13_lv_pmos w=4u l=0.13u
X3 q qb bl_q VSS sg13_lv_nmos w=4u l=0.25u
X4 qb q blb_q VSS sg13_lv_nmos w=4u l=0.32u
X5 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.25u
.ends pcsa_core
