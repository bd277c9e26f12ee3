// A data input tied to a clock port: a clock changes at both ends of its
// high time, so it is no data source whatever its phase. FAIL at ub3/A2.
module afpg_pipe (
    input  E1, E3,
    input  PH3N, PH12, PH34,
    output Z
);
    afpg_nand3_v2t3_1 ub3 (.A1(E1), .A2(PH12), .A3(E3),
                           .PH3N(PH3N), .PH12(PH12), .PH34(PH34), .X(Z));
endmodule
