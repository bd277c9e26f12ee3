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
    (PH3N => X) = (0.154, 0.800);
    $setuphold (negedge PH34, posedge A1, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A1, 0.000, 0.879);
    $setuphold (negedge PH3N, negedge A1, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A1, 1.014, 0.000);
    $setuphold (negedge PH34, posedge A2, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A2, 0.000, 0.809);
    $setuphold (negedge PH3N, negedge A2, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A2, 1.128, 0.000);
    $setuphold (negedge PH34, posedge A3, 0.000, 0.000);
    $setuphold (posedge PH3N, negedge A3, 0.000, 0.686);
    $setuphold (negedge PH3N, negedge A3, 0.000, 0.000);
    $setuphold (posedge PH3N, posedge A3, 1.146, 0.000);
  endspecify
endmodule
`endcelldefine
