// Two type-3 gates in a row: ua3 precharges X in T3, the very phase in which
// ub3 charges its tree from it (docs/topology.md). FAIL at ub3/A1.
module afpg_pipe (
    input  E1, E2, E3, E4, E5,
    input  PH3N, PH12, PH34,
    output Z
);
    wire a3;
    afpg_nand3_v2t3_1 ua3 (.A1(E1), .A2(E2), .A3(E3),
                           .PH3N(PH3N), .PH12(PH12), .PH34(PH34), .X(a3));
    afpg_nand3_v2t3_1 ub3 (.A1(a3), .A2(E4), .A3(E5),
                           .PH3N(PH3N), .PH12(PH12), .PH34(PH34), .X(Z));
endmodule
