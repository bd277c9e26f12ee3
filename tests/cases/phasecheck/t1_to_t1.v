// Two type-1 gates in a row (the type-3 case two phases earlier): ua3
// precharges X in T1, while ub3 charges its tree. FAIL at ub3/A2.
module afpg_pipe (
    input  D1, D2, D3, D4, D5,
    input  PH1N, PH12, PH34,
    output Y
);
    wire a3;
    afpg_nand3_v2t1_1 ua3 (.A1(D1), .A2(D2), .A3(D3),
                           .PH1N(PH1N), .PH34(PH34), .PH12(PH12), .X(a3));
    afpg_nand3_v2t1_1 ub3 (.A1(D4), .A2(a3), .A3(D5),
                           .PH1N(PH1N), .PH34(PH34), .PH12(PH12), .X(Y));
endmodule
