* afpg_nand3_v2t3_1: schematic written from afpg.topology (never from layout)
.SUBCKT afpg_nand3_v2t3_1 A1 A2 A3 PH3N PH12 PH34 X VDD VSS
*.PININFO A1:I A2:I A3:I PH3N:I PH12:I PH34:I X:O VDD:B VSS:B
MPF fa PH3N VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MT1 t1 A1 fb VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT2 t2 A2 t1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT3 fa A3 t2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MND fb PH12 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX X PH3N VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
ME1 X fb e1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME2 e1 PH34 e2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME3 e2 PH3N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
