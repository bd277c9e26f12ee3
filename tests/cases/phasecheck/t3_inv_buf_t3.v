// A type-3 output reaching a type-3 input through a kit inverter and a kit
// buffer: static cells change the sense and the delay, never the phases a
// value changes in. FAIL at ub3/A3, the path naming both kit cells.
module afpg_pipe (
    input  E1, E2, E3, E4, E5,
    input  PH3N, PH12, PH34,
    output Z
);
    wire a3, a3_n, a3_b;
    afpg_nand3_v2t3_1 ua3 (.A1(E1), .A2(E2), .A3(E3),
                           .PH3N(PH3N), .PH12(PH12), .PH34(PH34), .X(a3));
    sg13g2_inv_1 ia3 (.A(a3), .Y(a3_n));
    sg13g2_buf_1 ba3 (.A(a3_n), .X(a3_b));
    afpg_nand3_v2t3_1 ub3 (.A1(E4), .A2(E5), .A3(a3_b),
                           .PH3N(PH3N), .PH12(PH12), .PH34(PH34), .X(Z));
endmodule
