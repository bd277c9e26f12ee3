// Sources whose phases cannot be known: a kit flip-flop (ub3/A1), an
// undriven net (ub3/A2), a loop of kit inverters (ub3/A3), and a cell that
// is neither a library cell nor in the kit Liberty (u9). FAIL at each of them.
module afpg_pipe (
    input  E1, E2,
    input  PH3N, PH12, PH34,
    output Z
);
    wire q, nc, l1, l2, u9_y;
    sg13g2_dfrbpq_1 r1 (.CLK(PH12), .D(E1), .RESET_B(E2), .Q(q));
    sg13g2_inv_1 il1 (.A(l2), .Y(l1));
    sg13g2_inv_1 il2 (.A(l1), .Y(l2));
    foo_inv_1 u9 (.A(E1), .Y(u9_y));
    afpg_nand3_v2t3_1 ub3 (.A1(q), .A2(nc), .A3(l1),
                           .PH3N(PH3N), .PH12(PH12), .PH34(PH34), .X(Z));
endmodule
