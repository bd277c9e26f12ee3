// afpg_pipe: the routed test block of the flow (written by hand, no synthesis).
//
// Two afpg_nand3_v2t3_1 gates in a row: u1's output X goes through a kit
// inverter into u2's A1. Every primary data input and the output pass through a
// kit buffer so the ports see kit drivers and loads, never our cell directly.
//
// The four clock ports each drive one kit buffer (a one-buffer clock tree per
// phase): the block presents a kit input load on every clock port whatever
// gates it holds, and PH1N, which no type-3 gate uses, still ends on a device
// (its buffer is where the type-1 gates of a longer pipeline would hang), so
// the port is a real net in the layout and in the LVS schematic.
//
// Note: u1 -> u2 puts two type-3 gates back to back. In a real four-phase
// pipeline a type-3 gate feeds a type-1 gate; here the pair only exercises
// placement, routing, timing, DRC and LVS of the cell in a block.
module afpg_pipe (
    input  A1, A2, A3,          // u1 data inputs
    input  B2, B3,              // u2 data inputs (its A1 comes from u1)
    input  PH1N, PH3N, PH12, PH34,
    output Y
);
    wire a1_b, a2_b, a3_b, b2_b, b3_b;
    wire ph1n_b, ph3n_b, ph12_b, ph34_b;
    wire x1, x1_n, x2;

    // input buffers
    sg13g2_buf_1 ib_a1 (.A(A1), .X(a1_b));
    sg13g2_buf_1 ib_a2 (.A(A2), .X(a2_b));
    sg13g2_buf_1 ib_a3 (.A(A3), .X(a3_b));
    sg13g2_buf_1 ib_b2 (.A(B2), .X(b2_b));
    sg13g2_buf_1 ib_b3 (.A(B3), .X(b3_b));

    // clock buffers
    sg13g2_buf_1 cb_ph1n (.A(PH1N), .X(ph1n_b));
    sg13g2_buf_1 cb_ph3n (.A(PH3N), .X(ph3n_b));
    sg13g2_buf_1 cb_ph12 (.A(PH12), .X(ph12_b));
    sg13g2_buf_1 cb_ph34 (.A(PH34), .X(ph34_b));

    afpg_nand3_v2t3_1 u1 (.A1(a1_b), .A2(a2_b), .A3(a3_b),
                          .PH3N(ph3n_b), .PH12(ph12_b), .PH34(ph34_b), .X(x1));
    sg13g2_inv_1 i_mid (.A(x1), .Y(x1_n));
    afpg_nand3_v2t3_1 u2 (.A1(x1_n), .A2(b2_b), .A3(b3_b),
                          .PH3N(ph3n_b), .PH12(ph12_b), .PH34(ph34_b), .X(x2));

    // output buffer
    sg13g2_buf_1 ob_y (.A(x2), .X(Y));
endmodule
