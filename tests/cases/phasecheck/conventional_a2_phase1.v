// A conventional type-1 gate whose A2 takes F1, declared to change in T1
// only (its precharge phase). PASS; conventional_a2_phases12.v gives A2 an
// input that changes in T1 and T2.
module afpg_pipe (
    input  D1, F1, F2,
    input  PH1N, PH2,
    output Y
);
    afpg_nand3_c4t1_1 uk1 (.A1(D1), .A2(F1), .A3(F2),
                           .PH1N(PH1N), .PH2(PH2), .X(Y));
endmodule
