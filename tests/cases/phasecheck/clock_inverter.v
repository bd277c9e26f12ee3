// PH3N through a kit inverter: the pin then sees phi3, not phi3-bar.
// FAIL at ub3/PH3N. clock_two_buffers.v is the same with two buffers.
module afpg_pipe (
    input  E1, E2, E3,
    input  PH3N, PH12, PH34,
    output Z
);
    wire ph3n_i;
    sg13g2_inv_1 ci_ph3n (.A(PH3N), .Y(ph3n_i));
    afpg_nand3_v2t3_1 ub3 (.A1(E1), .A2(E2), .A3(E3),
                           .PH3N(ph3n_i), .PH12(PH12), .PH34(PH34), .X(Z));
endmodule
