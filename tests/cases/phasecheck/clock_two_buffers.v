// PH3N through two kit buffers (a two-level clock tree): the pin still sees
// phi3-bar. PASS; clock_inverter.v is the failing twin.
module afpg_pipe (
    input  E1, E2, E3,
    input  PH3N, PH12, PH34,
    output Z
);
    wire ph3n_b1, ph3n_b2;
    sg13g2_buf_1 cb1_ph3n (.A(PH3N), .X(ph3n_b1));
    sg13g2_buf_16 cb2_ph3n (.A(ph3n_b1), .X(ph3n_b2));
    afpg_nand3_v2t3_1 ub3 (.A1(E1), .A2(E2), .A3(E3),
                           .PH3N(ph3n_b2), .PH12(PH12), .PH34(PH34), .X(Z));
endmodule
