// conventional_a1_from_t3.v with A1 and A2 swapped: the type-3 output on A2
// rises in T3, inside the conventional type-1 gate's hold, and shares X's
// charge with the nodes below A2 (the paper's Fig. 8 effect). F1 on A1 is
// fine. FAIL at uk1/A2 only.
module afpg_pipe (
    input  E1, E2, E3, F1, F2,
    input  PH1N, PH3N, PH12, PH34, PH2,
    output Y
);
    wire b3;
    afpg_nand3_v2t3_1 ub3 (.A1(E1), .A2(E2), .A3(E3),
                           .PH3N(PH3N), .PH12(PH12), .PH34(PH34), .X(b3));
    afpg_nand3_c4t1_1 uk1 (.A1(F1), .A2(b3), .A3(F2),
                           .PH1N(PH1N), .PH2(PH2), .X(Y));
endmodule
