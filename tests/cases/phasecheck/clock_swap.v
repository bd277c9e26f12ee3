// PH12 and PH34 of a type-3 gate swapped: it would discharge fb while
// evaluating and hold while fb is discharged. FAIL at ub3/PH12 and ub3/PH34.
module afpg_pipe (
    input  E1, E2, E3,
    input  PH3N, PH12, PH34,
    output Z
);
    wire ph12_b, ph34_b;
    sg13g2_buf_1 cb_ph12 (.A(PH12), .X(ph12_b));
    sg13g2_buf_1 cb_ph34 (.A(PH34), .X(ph34_b));
    afpg_nand3_v2t3_1 ub3 (.A1(E1), .A2(E2), .A3(E3),
                           .PH3N(PH3N), .PH12(ph34_b), .PH34(ph12_b), .X(Z));
endmodule
