* The same circuit as a type-1 cell: clocks renamed role for role
* (PH3N->PH1N, PH12->PH34, PH34->PH12), elements reordered and renamed
.subckt afpg_nand1_v2t1_1 A1 PH1N PH34 PH12 X VDD VSS
C7 VSS fb 0.2f
X5 fa A1 fb VSS sg13_lv_nmos w=0.74u l=0.13u
R3 PH1N PH1N.t0 12.5
X4 fa PH1N VDD VDD sg13_lv_pmos w=0.74u l=0.13u
C2 X PH12 0.07004f
X9 fb PH34 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
