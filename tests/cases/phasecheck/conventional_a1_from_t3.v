// A conventional type-1 gate with a type-3 output on A1 (next to the foot,
// may change in T1, T3, T4) and F1, F2 (change in T1 only) on A2, A3.
// PASS; conventional_a2_from_t3.v swaps A1 and A2.
module afpg_pipe (
    input  E1, E2, E3, F1, F2,
    input  PH1N, PH3N, PH12, PH34, PH2,
    output Y
);
    wire b3;
    afpg_nand3_v2t3_1 ub3 (.A1(E1), .A2(E2), .A3(E3),
                           .PH3N(PH3N), .PH12(PH12), .PH34(PH34), .X(b3));
    afpg_nand3_c4t1_1 uk1 (.A1(b3), .A2(F1), .A3(F2),
                           .PH1N(PH1N), .PH2(PH2), .X(Y));
endmodule
