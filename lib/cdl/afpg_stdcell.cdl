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

* afpg_nand3_v2t1_1: schematic written from afpg.topology (never from layout)
.SUBCKT afpg_nand3_v2t1_1 A1 A2 A3 PH1N PH34 PH12 X VDD VSS
*.PININFO A1:I A2:I A3:I PH1N:I PH34:I PH12:I X:O VDD:B VSS:B
MPF fa PH1N VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MT1 t1 A1 fb VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT2 t2 A2 t1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT3 fa A3 t2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MND fb PH34 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX X PH1N VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
ME1 X fb e1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME2 e1 PH12 e2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME3 e2 PH1N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* afpg_nand6_v2t3_1: schematic written from afpg.topology (never from layout)
.SUBCKT afpg_nand6_v2t3_1 A1 A2 A3 A4 A5 A6 PH3N PH12 PH34 X VDD VSS
*.PININFO A1:I A2:I A3:I A4:I A5:I A6:I PH3N:I PH12:I PH34:I X:O VDD:B VSS:B
MPF fa PH3N VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MT1 t1 A1 fb VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT2 t2 A2 t1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT3 t3 A3 t2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT4 t4 A4 t3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT5 t5 A5 t4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT6 fa A6 t5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MND fb PH12 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX X PH3N VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
ME1 X fb e1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME2 e1 PH34 e2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME3 e2 PH3N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* afpg_nand6_v2t1_1: schematic written from afpg.topology (never from layout)
.SUBCKT afpg_nand6_v2t1_1 A1 A2 A3 A4 A5 A6 PH1N PH34 PH12 X VDD VSS
*.PININFO A1:I A2:I A3:I A4:I A5:I A6:I PH1N:I PH34:I PH12:I X:O VDD:B VSS:B
MPF fa PH1N VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MT1 t1 A1 fb VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT2 t2 A2 t1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT3 t3 A3 t2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT4 t4 A4 t3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT5 t5 A5 t4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT6 fa A6 t5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MND fb PH34 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX X PH1N VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
ME1 X fb e1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME2 e1 PH12 e2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME3 e2 PH1N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* afpg_nand9_v2t3_1: schematic written from afpg.topology (never from layout)
.SUBCKT afpg_nand9_v2t3_1 A1 A2 A3 A4 A5 A6 A7 A8 A9 PH3N PH12 PH34 X VDD VSS
*.PININFO A1:I A2:I A3:I A4:I A5:I A6:I A7:I A8:I A9:I PH3N:I PH12:I PH34:I X:O VDD:B VSS:B
MPF fa PH3N VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MT1 t1 A1 fb VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT2 t2 A2 t1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT3 t3 A3 t2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT4 t4 A4 t3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT5 t5 A5 t4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT6 t6 A6 t5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT7 t7 A7 t6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT8 t8 A8 t7 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT9 fa A9 t8 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MND fb PH12 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX X PH3N VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
ME1 X fb e1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME2 e1 PH34 e2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME3 e2 PH3N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* afpg_nand9_v2t1_1: schematic written from afpg.topology (never from layout)
.SUBCKT afpg_nand9_v2t1_1 A1 A2 A3 A4 A5 A6 A7 A8 A9 PH1N PH34 PH12 X VDD VSS
*.PININFO A1:I A2:I A3:I A4:I A5:I A6:I A7:I A8:I A9:I PH1N:I PH34:I PH12:I X:O VDD:B VSS:B
MPF fa PH1N VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MT1 t1 A1 fb VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT2 t2 A2 t1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT3 t3 A3 t2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT4 t4 A4 t3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT5 t5 A5 t4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT6 t6 A6 t5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT7 t7 A7 t6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT8 t8 A8 t7 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT9 fa A9 t8 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MND fb PH34 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX X PH1N VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
ME1 X fb e1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME2 e1 PH12 e2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
ME3 e2 PH1N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* afpg_nand3_c4t3_1: schematic written from afpg.topology (never from layout)
.SUBCKT afpg_nand3_c4t3_1 A1 A2 A3 PH3N PH4 X VDD VSS
*.PININFO A1:I A2:I A3:I PH3N:I PH4:I X:O VDD:B VSS:B
MP X PH3N VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
MT1 t1 A1 f VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT2 t2 A2 t1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT3 X A3 t2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MF f PH4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

* afpg_nand3_c4t1_1: schematic written from afpg.topology (never from layout)
.SUBCKT afpg_nand3_c4t1_1 A1 A2 A3 PH1N PH2 X VDD VSS
*.PININFO A1:I A2:I A3:I PH1N:I PH2:I X:O VDD:B VSS:B
MP X PH1N VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
MT1 t1 A1 f VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT2 t2 A2 t1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MT3 X A3 t2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MF f PH2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
