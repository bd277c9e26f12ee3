* Case for afpg.charz.twin, written out here (not extracted): a type-3
* "extraction" (element order, names, symmetric terminals as Magic may write)
.subckt afpg_nand1_v2t3_1 A1 PH3N PH12 PH34 X VDD VSS
X0 fa PH3N VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 fb A1 fa VSS sg13_lv_nmos w=0.74u l=0.13u
X2 fb PH12 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 PH34 X 0.07004f
C1 fb VSS 0.2f
R0 PH3N.t0 PH3N 12.5
.ends
