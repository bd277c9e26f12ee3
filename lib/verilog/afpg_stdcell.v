// afpg_stdcell: behavioural models of the AFPG four-phase gates.

// afpg_nand3_v2t3_1: four-phase dynamic NAND3 (v2, type 3), behavioural model.
// Written by afpg.verilog; delays from afpg_stdcell_typ_1p20V_25C (middle slew and load).
`timescale 1ns/1ps
`celldefine
module afpg_nand3_v2t3_1 (A1, A2, A3, PH3N, PH12, PH34, X);
  input A1, A2, A3, PH3N, PH12, PH34;
  output X;
  reg state;
  // precharge: X goes high when PH3N falls
  always @(negedge PH3N) state <= 1'b1;
  // evaluation: at the end of precharge, the hold switch (PH34) on
  always @(posedge PH3N) if (PH34) state <= ~(A1 & A2 & A3);
  buf (X, state);
  specify
    (PH3N => X) = (0.088, 0.333);
    $setuphold (negedge PH34, posedge A1, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A1, 0.000, 0.713);
    $setuphold (negedge PH3N, negedge A1, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A1, 1.350, 0.000);
    $setuphold (negedge PH34, posedge A2, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A2, 0.000, 0.576);
    $setuphold (negedge PH3N, negedge A2, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A2, 1.467, 0.000);
    $setuphold (negedge PH34, posedge A3, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A3, 0.000, 0.283);
    $setuphold (negedge PH3N, negedge A3, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A3, 1.475, 0.000);
  endspecify
endmodule
`endcelldefine

// afpg_nand3_v2t1_1: four-phase dynamic NAND3 (v2, type 1), behavioural model.
// Written by afpg.verilog; delays from afpg_stdcell_typ_1p20V_25C (middle slew and load).
`timescale 1ns/1ps
`celldefine
module afpg_nand3_v2t1_1 (A1, A2, A3, PH1N, PH34, PH12, X);
  input A1, A2, A3, PH1N, PH34, PH12;
  output X;
  reg state;
  // precharge: X goes high when PH1N falls
  always @(negedge PH1N) state <= 1'b1;
  // evaluation: at the end of precharge, the hold switch (PH12) on
  always @(posedge PH1N) if (PH12) state <= ~(A1 & A2 & A3);
  buf (X, state);
  specify
    (PH1N => X) = (0.088, 0.333);
    $setuphold (negedge PH12, posedge A1, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A1, 0.000, 0.713);
    $setuphold (negedge PH1N, negedge A1, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A1, 1.350, 0.000);
    $setuphold (negedge PH12, posedge A2, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A2, 0.000, 0.576);
    $setuphold (negedge PH1N, negedge A2, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A2, 1.467, 0.000);
    $setuphold (negedge PH12, posedge A3, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A3, 0.000, 0.283);
    $setuphold (negedge PH1N, negedge A3, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A3, 1.475, 0.000);
  endspecify
endmodule
`endcelldefine

// afpg_nand6_v2t3_1: four-phase dynamic NAND6 (v2, type 3), behavioural model.
// Written by afpg.verilog; delays from afpg_stdcell_typ_1p20V_25C (middle slew and load).
`timescale 1ns/1ps
`celldefine
module afpg_nand6_v2t3_1 (A1, A2, A3, A4, A5, A6, PH3N, PH12, PH34, X);
  input A1, A2, A3, A4, A5, A6, PH3N, PH12, PH34;
  output X;
  reg state;
  // precharge: X goes high when PH3N falls
  always @(negedge PH3N) state <= 1'b1;
  // evaluation: at the end of precharge, the hold switch (PH34) on
  always @(posedge PH3N) if (PH34) state <= ~(A1 & A2 & A3 & A4 & A5 & A6);
  buf (X, state);
  specify
    (PH3N => X) = (0.089, 0.383);
    $setuphold (negedge PH34, posedge A1, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A1, 0.000, 0.738);
    $setuphold (negedge PH3N, negedge A1, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A1, 1.224, 0.000);
    $setuphold (negedge PH34, posedge A2, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A2, 0.000, 0.670);
    $setuphold (negedge PH3N, negedge A2, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A2, 2.208, 0.000);
    $setuphold (negedge PH34, posedge A3, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A3, 0.000, 0.520);
    $setuphold (negedge PH3N, negedge A3, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A3, 2.382, 0.000);
    $setuphold (negedge PH34, posedge A4, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A4, 0.000, 0.342);
    $setuphold (negedge PH3N, negedge A4, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A4, 2.444, 0.000);
    $setuphold (negedge PH34, posedge A5, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A5, 0.000, 0.137);
    $setuphold (negedge PH3N, negedge A5, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A5, 2.485, 0.000);
    $setuphold (negedge PH34, posedge A6, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A6, 0.000, 0.000);
    $setuphold (negedge PH3N, negedge A6, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A6, 2.485, 0.000);
  endspecify
endmodule
`endcelldefine

// afpg_nand6_v2t1_1: four-phase dynamic NAND6 (v2, type 1), behavioural model.
// Written by afpg.verilog; delays from afpg_stdcell_typ_1p20V_25C (middle slew and load).
`timescale 1ns/1ps
`celldefine
module afpg_nand6_v2t1_1 (A1, A2, A3, A4, A5, A6, PH1N, PH34, PH12, X);
  input A1, A2, A3, A4, A5, A6, PH1N, PH34, PH12;
  output X;
  reg state;
  // precharge: X goes high when PH1N falls
  always @(negedge PH1N) state <= 1'b1;
  // evaluation: at the end of precharge, the hold switch (PH12) on
  always @(posedge PH1N) if (PH12) state <= ~(A1 & A2 & A3 & A4 & A5 & A6);
  buf (X, state);
  specify
    (PH1N => X) = (0.089, 0.383);
    $setuphold (negedge PH12, posedge A1, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A1, 0.000, 0.738);
    $setuphold (negedge PH1N, negedge A1, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A1, 1.224, 0.000);
    $setuphold (negedge PH12, posedge A2, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A2, 0.000, 0.670);
    $setuphold (negedge PH1N, negedge A2, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A2, 2.208, 0.000);
    $setuphold (negedge PH12, posedge A3, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A3, 0.000, 0.520);
    $setuphold (negedge PH1N, negedge A3, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A3, 2.382, 0.000);
    $setuphold (negedge PH12, posedge A4, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A4, 0.000, 0.342);
    $setuphold (negedge PH1N, negedge A4, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A4, 2.444, 0.000);
    $setuphold (negedge PH12, posedge A5, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A5, 0.000, 0.137);
    $setuphold (negedge PH1N, negedge A5, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A5, 2.485, 0.000);
    $setuphold (negedge PH12, posedge A6, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A6, 0.000, 0.000);
    $setuphold (negedge PH1N, negedge A6, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A6, 2.485, 0.000);
  endspecify
endmodule
`endcelldefine

// afpg_nand9_v2t3_1: four-phase dynamic NAND9 (v2, type 3), behavioural model.
// Written by afpg.verilog; delays from afpg_stdcell_typ_1p20V_25C (middle slew and load).
`timescale 1ns/1ps
`celldefine
module afpg_nand9_v2t3_1 (A1, A2, A3, A4, A5, A6, A7, A8, A9, PH3N, PH12, PH34, X);
  input A1, A2, A3, A4, A5, A6, A7, A8, A9, PH3N, PH12, PH34;
  output X;
  reg state;
  // precharge: X goes high when PH3N falls
  always @(negedge PH3N) state <= 1'b1;
  // evaluation: at the end of precharge, the hold switch (PH34) on
  always @(posedge PH3N) if (PH34) state <= ~(A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9);
  buf (X, state);
  specify
    (PH3N => X) = (0.089, 0.442);
    $setuphold (negedge PH34, posedge A1, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A1, 0.000, 0.781);
    $setuphold (negedge PH3N, negedge A1, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A1, 0.754, 0.000);
    $setuphold (negedge PH34, posedge A2, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A2, 0.000, 0.719);
    $setuphold (negedge PH3N, negedge A2, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A2, 1.598, 0.000);
    $setuphold (negedge PH34, posedge A3, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A3, 0.000, 0.641);
    $setuphold (negedge PH3N, negedge A3, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A3, 2.629, 0.000);
    $setuphold (negedge PH34, posedge A4, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A4, 0.000, 0.516);
    $setuphold (negedge PH3N, negedge A4, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A4, 2.922, 0.000);
    $setuphold (negedge PH34, posedge A5, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A5, 0.000, 0.375);
    $setuphold (negedge PH3N, negedge A5, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A5, 3.016, 0.000);
    $setuphold (negedge PH34, posedge A6, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A6, 0.000, 0.234);
    $setuphold (negedge PH3N, negedge A6, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A6, 3.074, 0.000);
    $setuphold (negedge PH34, posedge A7, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A7, 0.000, 0.078);
    $setuphold (negedge PH3N, negedge A7, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A7, 3.109, 0.000);
    $setuphold (negedge PH34, posedge A8, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A8, 0.000, 0.000);
    $setuphold (negedge PH3N, negedge A8, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A8, 3.145, 0.000);
    $setuphold (negedge PH34, posedge A9, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A9, 0.000, 0.000);
    $setuphold (negedge PH3N, negedge A9, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A9, 3.156, 0.000);
  endspecify
endmodule
`endcelldefine

// afpg_nand9_v2t1_1: four-phase dynamic NAND9 (v2, type 1), behavioural model.
// Written by afpg.verilog; delays from afpg_stdcell_typ_1p20V_25C (middle slew and load).
`timescale 1ns/1ps
`celldefine
module afpg_nand9_v2t1_1 (A1, A2, A3, A4, A5, A6, A7, A8, A9, PH1N, PH34, PH12, X);
  input A1, A2, A3, A4, A5, A6, A7, A8, A9, PH1N, PH34, PH12;
  output X;
  reg state;
  // precharge: X goes high when PH1N falls
  always @(negedge PH1N) state <= 1'b1;
  // evaluation: at the end of precharge, the hold switch (PH12) on
  always @(posedge PH1N) if (PH12) state <= ~(A1 & A2 & A3 & A4 & A5 & A6 & A7 & A8 & A9);
  buf (X, state);
  specify
    (PH1N => X) = (0.089, 0.442);
    $setuphold (negedge PH12, posedge A1, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A1, 0.000, 0.781);
    $setuphold (negedge PH1N, negedge A1, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A1, 0.754, 0.000);
    $setuphold (negedge PH12, posedge A2, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A2, 0.000, 0.719);
    $setuphold (negedge PH1N, negedge A2, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A2, 1.598, 0.000);
    $setuphold (negedge PH12, posedge A3, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A3, 0.000, 0.641);
    $setuphold (negedge PH1N, negedge A3, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A3, 2.629, 0.000);
    $setuphold (negedge PH12, posedge A4, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A4, 0.000, 0.516);
    $setuphold (negedge PH1N, negedge A4, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A4, 2.922, 0.000);
    $setuphold (negedge PH12, posedge A5, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A5, 0.000, 0.375);
    $setuphold (negedge PH1N, negedge A5, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A5, 3.016, 0.000);
    $setuphold (negedge PH12, posedge A6, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A6, 0.000, 0.234);
    $setuphold (negedge PH1N, negedge A6, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A6, 3.074, 0.000);
    $setuphold (negedge PH12, posedge A7, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A7, 0.000, 0.078);
    $setuphold (negedge PH1N, negedge A7, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A7, 3.109, 0.000);
    $setuphold (negedge PH12, posedge A8, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A8, 0.000, 0.000);
    $setuphold (negedge PH1N, negedge A8, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A8, 3.145, 0.000);
    $setuphold (negedge PH12, posedge A9, 0.000, 0.000);
    $setuphold (posedge PH1N, negedge A9, 0.000, 0.000);
    $setuphold (negedge PH1N, negedge A9, 0.000, 0.000);
    $setuphold (posedge PH1N, posedge A9, 3.156, 0.000);
  endspecify
endmodule
`endcelldefine

// afpg_nand3_c4t3_1: conventional four-phase dynamic NAND3 (c4, type 3), behavioural model.
// Written by afpg.verilog; delays from afpg_stdcell_typ_1p20V_25C (middle slew and load).
`timescale 1ns/1ps
`celldefine
module afpg_nand3_c4t3_1 (A1, A2, A3, PH3N, PH4, X);
  input A1, A2, A3, PH3N, PH4;
  output X;
  reg state;
  realtime t_eval, t_held;   // last rise / fall of the foot's clock
  realtime t_r_A1, t_f_A1, t_r_A2, t_f_A2, t_r_A3, t_f_A3;   // last rise / fall of each input
  initial begin
    t_eval = -1.0e9; t_held = -1.0e9;
    t_r_A1 = -1.0e9; t_f_A1 = -1.0e9;
    t_r_A2 = -1.0e9; t_f_A2 = -1.0e9;
    t_r_A3 = -1.0e9; t_f_A3 = -1.0e9;
  end
  // precharge: X goes high when PH3N falls
  always @(negedge PH3N) state <= 1'b1;
  // evaluation: the foot (PH4) conducts; inputs that changed within their setup make X unknown
  always @(posedge PH4) begin
    t_eval = $realtime;
    if (PH3N) state <= ~(A1 & A2 & A3);
    if ($realtime - t_r_A1 < 0.376 || $realtime - t_f_A1 < 0.229) state <= 1'bx;
    if ($realtime - t_r_A2 < 0.288 || $realtime - t_f_A2 < 0.090) state <= 1'bx;
    if ($realtime - t_r_A3 < 0.596 || $realtime - t_f_A3 < 0.164) state <= 1'bx;
  end
  always @(negedge PH4) t_held = $realtime;
  // A1 rising while X is held high shares its charge into the tree
  always @(posedge A1) begin
    t_r_A1 = $realtime;
    if (state === 1'b1 && PH3N && !PH4 && $realtime - t_held < 0.055) state <= 1'bx;
  end
  always @(negedge A1) begin
    t_f_A1 = $realtime;
    if (PH4 && $realtime - t_eval < 0.430) state <= 1'bx;
  end
  // A2 rising while X is held high shares its charge into the tree
  always @(posedge A2) begin
    t_r_A2 = $realtime;
    if (state === 1'b1 && PH3N && !PH4 && $realtime - t_held < 5.283) state <= 1'bx;
  end
  always @(negedge A2) begin
    t_f_A2 = $realtime;
    if (PH4 && $realtime - t_eval < 0.449) state <= 1'bx;
  end
  // A3 rising while X is held high shares its charge into the tree
  always @(posedge A3) begin
    t_r_A3 = $realtime;
    if (state === 1'b1 && PH3N && !PH4 && $realtime - t_held < 5.532) state <= 1'bx;
  end
  always @(negedge A3) begin
    t_f_A3 = $realtime;
    if (PH4 && $realtime - t_eval < 0.498) state <= 1'bx;
  end
  buf (X, state);
  specify
    (PH3N => X) = 0.103;
    (PH4 => X) = 0.141;
    $setuphold (negedge PH4, posedge A1, 0.000, 0.027);
    $setuphold (posedge PH4, negedge A1, 0.000, 0.361);
    $setuphold (posedge PH4, negedge A1, 0.120, 0.000);
    $setuphold (posedge PH4, posedge A1, 0.259, 0.000);
    $setuphold (negedge PH4, posedge A2, 0.000, 4.825);
    $setuphold (posedge PH4, negedge A2, 0.000, 0.410);
    $setuphold (posedge PH4, negedge A2, 0.039, 0.000);
    $setuphold (posedge PH4, posedge A2, 0.193, 0.000);
    $setuphold (negedge PH4, posedge A3, 0.000, 5.435);
    $setuphold (posedge PH4, negedge A3, 0.000, 0.449);
    $setuphold (posedge PH4, negedge A3, 0.017, 0.000);
    $setuphold (posedge PH4, posedge A3, 0.596, 0.000);
  endspecify
endmodule
`endcelldefine

// afpg_nand3_c4t1_1: conventional four-phase dynamic NAND3 (c4, type 1), behavioural model.
// Written by afpg.verilog; delays from afpg_stdcell_typ_1p20V_25C (middle slew and load).
`timescale 1ns/1ps
`celldefine
module afpg_nand3_c4t1_1 (A1, A2, A3, PH1N, PH2, X);
  input A1, A2, A3, PH1N, PH2;
  output X;
  reg state;
  realtime t_eval, t_held;   // last rise / fall of the foot's clock
  realtime t_r_A1, t_f_A1, t_r_A2, t_f_A2, t_r_A3, t_f_A3;   // last rise / fall of each input
  initial begin
    t_eval = -1.0e9; t_held = -1.0e9;
    t_r_A1 = -1.0e9; t_f_A1 = -1.0e9;
    t_r_A2 = -1.0e9; t_f_A2 = -1.0e9;
    t_r_A3 = -1.0e9; t_f_A3 = -1.0e9;
  end
  // precharge: X goes high when PH1N falls
  always @(negedge PH1N) state <= 1'b1;
  // evaluation: the foot (PH2) conducts; inputs that changed within their setup make X unknown
  always @(posedge PH2) begin
    t_eval = $realtime;
    if (PH1N) state <= ~(A1 & A2 & A3);
    if ($realtime - t_r_A1 < 0.376 || $realtime - t_f_A1 < 0.229) state <= 1'bx;
    if ($realtime - t_r_A2 < 0.288 || $realtime - t_f_A2 < 0.090) state <= 1'bx;
    if ($realtime - t_r_A3 < 0.596 || $realtime - t_f_A3 < 0.164) state <= 1'bx;
  end
  always @(negedge PH2) t_held = $realtime;
  // A1 rising while X is held high shares its charge into the tree
  always @(posedge A1) begin
    t_r_A1 = $realtime;
    if (state === 1'b1 && PH1N && !PH2 && $realtime - t_held < 0.055) state <= 1'bx;
  end
  always @(negedge A1) begin
    t_f_A1 = $realtime;
    if (PH2 && $realtime - t_eval < 0.430) state <= 1'bx;
  end
  // A2 rising while X is held high shares its charge into the tree
  always @(posedge A2) begin
    t_r_A2 = $realtime;
    if (state === 1'b1 && PH1N && !PH2 && $realtime - t_held < 5.283) state <= 1'bx;
  end
  always @(negedge A2) begin
    t_f_A2 = $realtime;
    if (PH2 && $realtime - t_eval < 0.449) state <= 1'bx;
  end
  // A3 rising while X is held high shares its charge into the tree
  always @(posedge A3) begin
    t_r_A3 = $realtime;
    if (state === 1'b1 && PH1N && !PH2 && $realtime - t_held < 5.532) state <= 1'bx;
  end
  always @(negedge A3) begin
    t_f_A3 = $realtime;
    if (PH2 && $realtime - t_eval < 0.498) state <= 1'bx;
  end
  buf (X, state);
  specify
    (PH1N => X) = 0.103;
    (PH2 => X) = 0.141;
    $setuphold (negedge PH2, posedge A1, 0.000, 0.027);
    $setuphold (posedge PH2, negedge A1, 0.000, 0.361);
    $setuphold (posedge PH2, negedge A1, 0.120, 0.000);
    $setuphold (posedge PH2, posedge A1, 0.259, 0.000);
    $setuphold (negedge PH2, posedge A2, 0.000, 4.825);
    $setuphold (posedge PH2, negedge A2, 0.000, 0.410);
    $setuphold (posedge PH2, negedge A2, 0.039, 0.000);
    $setuphold (posedge PH2, posedge A2, 0.193, 0.000);
    $setuphold (negedge PH2, posedge A3, 0.000, 5.435);
    $setuphold (posedge PH2, negedge A3, 0.000, 0.449);
    $setuphold (posedge PH2, negedge A3, 0.017, 0.000);
    $setuphold (posedge PH2, posedge A3, 0.596, 0.000);
  endspecify
endmodule
`endcelldefine
