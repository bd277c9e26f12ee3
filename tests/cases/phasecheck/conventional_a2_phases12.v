// conventional_a2_phase1.v with E1 (changes in T1 and T2) on A2: a change in
// T2, the evaluation, is not allowed. FAIL at uk1/A2.
module afpg_pipe (
    input  D1, E1, F2,
    input  PH1N, PH2,
    output Y
);
    afpg_nand3_c4t1_1 uk1 (.A1(D1), .A2(E1), .A3(F2),
                           .PH1N(PH1N), .PH2(PH2), .X(Y));
endmodule
