// Not readable: a concatenation on a pin (line 9). The check stops with a
// one-line error naming the line (exit 2), not a traceback.
module afpg_pipe (
    input  E1, E2, E3,
    input  PH3N, PH12, PH34,
    output Z
);
    afpg_nand3_v2t3_1 ub3 (.A1(E1), .A2(E2), .A3(E3),
                           .PH3N(PH3N), .PH12({PH12}), .PH34(PH34), .X(Z));
endmodule
