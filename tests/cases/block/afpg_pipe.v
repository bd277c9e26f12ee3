// afpg_pipe: the routed test block (written out as kit and library cells;
// the flow's Yosys keeps them, the placer may replace the port buffers).
//
// A three-rank four-phase pipeline that uses every cell of the library:
//   rank A, type 1 (charge/evaluate T1, evaluate T2, held T3+T4):
//       a3 = NAND3(D1..D3), a6 = NAND6(D1..D6), a9 = NAND9(D1..D9)
//   rank B, type 3 (charge/evaluate T3, evaluate T4, held T1+T2), fed by
//   rank A held outputs, through kit inverters where the sense needs it (the
//   paper's Fig. 5), and by primary inputs E1..E6:
//       b3 = NAND3(~a3, ~a6, ~a9)
//       b6 = NAND6(~a3, ~a6, a9, E1, E2, E3)
//       b9 = NAND9(a3, a6, ~a9, E1..E6)
//   rank C, type 1, fed by rank B:  c3 = NAND3(~b3, ~b6, b9) -> Y
// and beside it a conventional four-phase segment (docs/topology.md):
//   k1, conventional type 1:  NAND3(b9, F1, F2)
//   k3, conventional type 3:  NAND3(k1, F3, F4) -> Z
// A conventional gate holds X on its tree: only its A1 (next to the foot)
// may come from a gate that precharges during its hold (b9 precharges in T3,
// k1 in T1); its A2, A3 take inputs that change only in its own precharge
// phase: F1, F2 timed on PH1N falling (T1), F3, F4 on PH3N falling (T3).
// Every data input of a type-t gate comes from a type-(t+2 mod 4) gate or a
// primary input: D1..D9 are timed as outputs of type-3 gates (PH3N), E1..E6
// as outputs of type-1 gates (PH1N); Y is captured by a type-3 gate and Z by
// a type-1 gate.
//
// Every port passes through a kit buffer, so the ports see kit drivers and
// loads; each clock port drives one kit buffer (a one-buffer clock tree per
// phase), and all four phases are used. A buffered net is named after its
// port in lower case with _b: SPICE (the LVS schematic) is blind to case,
// so d1 would be the port D1.
module afpg_pipe (
    input  D1, D2, D3, D4, D5, D6, D7, D8, D9,
    input  E1, E2, E3, E4, E5, E6,
    input  F1, F2, F3, F4,
    input  PH1N, PH3N, PH12, PH34, PH2, PH4,
    output Y, Z
);
    wire d1_b, d2_b, d3_b, d4_b, d5_b, d6_b, d7_b, d8_b, d9_b;
    wire e1_b, e2_b, e3_b, e4_b, e5_b, e6_b;
    wire f1_b, f2_b, f3_b, f4_b;
    wire ph1n_b, ph3n_b, ph12_b, ph34_b, ph2_b, ph4_b;
    wire a3, a6, a9, a3_n, a6_n, a9_n;
    wire b3, b6, b9, b3_n, b6_n;
    wire c3, k1, k3;

    // input buffers
    sg13g2_buf_1 ib_d1 (.A(D1), .X(d1_b));
    sg13g2_buf_1 ib_d2 (.A(D2), .X(d2_b));
    sg13g2_buf_1 ib_d3 (.A(D3), .X(d3_b));
    sg13g2_buf_1 ib_d4 (.A(D4), .X(d4_b));
    sg13g2_buf_1 ib_d5 (.A(D5), .X(d5_b));
    sg13g2_buf_1 ib_d6 (.A(D6), .X(d6_b));
    sg13g2_buf_1 ib_d7 (.A(D7), .X(d7_b));
    sg13g2_buf_1 ib_d8 (.A(D8), .X(d8_b));
    sg13g2_buf_1 ib_d9 (.A(D9), .X(d9_b));
    sg13g2_buf_1 ib_e1 (.A(E1), .X(e1_b));
    sg13g2_buf_1 ib_e2 (.A(E2), .X(e2_b));
    sg13g2_buf_1 ib_e3 (.A(E3), .X(e3_b));
    sg13g2_buf_1 ib_e4 (.A(E4), .X(e4_b));
    sg13g2_buf_1 ib_e5 (.A(E5), .X(e5_b));
    sg13g2_buf_1 ib_e6 (.A(E6), .X(e6_b));
    sg13g2_buf_1 ib_f1 (.A(F1), .X(f1_b));
    sg13g2_buf_1 ib_f2 (.A(F2), .X(f2_b));
    sg13g2_buf_1 ib_f3 (.A(F3), .X(f3_b));
    sg13g2_buf_1 ib_f4 (.A(F4), .X(f4_b));

    // clock buffers
    sg13g2_buf_1 cb_ph1n (.A(PH1N), .X(ph1n_b));
    sg13g2_buf_1 cb_ph3n (.A(PH3N), .X(ph3n_b));
    sg13g2_buf_1 cb_ph12 (.A(PH12), .X(ph12_b));
    sg13g2_buf_1 cb_ph34 (.A(PH34), .X(ph34_b));
    sg13g2_buf_1 cb_ph2 (.A(PH2), .X(ph2_b));
    sg13g2_buf_1 cb_ph4 (.A(PH4), .X(ph4_b));

    // rank A: type 1
    afpg_nand3_v2t1_1 ua3 (.A1(d1_b), .A2(d2_b), .A3(d3_b),
                           .PH1N(ph1n_b), .PH34(ph34_b), .PH12(ph12_b), .X(a3));
    afpg_nand6_v2t1_1 ua6 (.A1(d1_b), .A2(d2_b), .A3(d3_b), .A4(d4_b), .A5(d5_b), .A6(d6_b),
                           .PH1N(ph1n_b), .PH34(ph34_b), .PH12(ph12_b), .X(a6));
    afpg_nand9_v2t1_1 ua9 (.A1(d1_b), .A2(d2_b), .A3(d3_b), .A4(d4_b), .A5(d5_b), .A6(d6_b),
                           .A7(d7_b), .A8(d8_b), .A9(d9_b),
                           .PH1N(ph1n_b), .PH34(ph34_b), .PH12(ph12_b), .X(a9));
    sg13g2_inv_1 ia3 (.A(a3), .Y(a3_n));
    sg13g2_inv_1 ia6 (.A(a6), .Y(a6_n));
    sg13g2_inv_1 ia9 (.A(a9), .Y(a9_n));

    // rank B: type 3
    afpg_nand3_v2t3_1 ub3 (.A1(a3_n), .A2(a6_n), .A3(a9_n),
                           .PH3N(ph3n_b), .PH12(ph12_b), .PH34(ph34_b), .X(b3));
    afpg_nand6_v2t3_1 ub6 (.A1(a3_n), .A2(a6_n), .A3(a9), .A4(e1_b), .A5(e2_b), .A6(e3_b),
                           .PH3N(ph3n_b), .PH12(ph12_b), .PH34(ph34_b), .X(b6));
    afpg_nand9_v2t3_1 ub9 (.A1(a3), .A2(a6), .A3(a9_n), .A4(e1_b), .A5(e2_b), .A6(e3_b),
                           .A7(e4_b), .A8(e5_b), .A9(e6_b),
                           .PH3N(ph3n_b), .PH12(ph12_b), .PH34(ph34_b), .X(b9));
    sg13g2_inv_1 ib3 (.A(b3), .Y(b3_n));
    sg13g2_inv_1 ib6 (.A(b6), .Y(b6_n));

    // rank C: type 1
    afpg_nand3_v2t1_1 uc3 (.A1(b3_n), .A2(b6_n), .A3(b9),
                           .PH1N(ph1n_b), .PH34(ph34_b), .PH12(ph12_b), .X(c3));

    // conventional segment: type 1, then type 3
    afpg_nand3_c4t1_1 uk1 (.A1(b9), .A2(f1_b), .A3(f2_b),
                           .PH1N(ph1n_b), .PH2(ph2_b), .X(k1));
    afpg_nand3_c4t3_1 uk3 (.A1(k1), .A2(f3_b), .A3(f4_b),
                           .PH3N(ph3n_b), .PH4(ph4_b), .X(k3));

    // output buffers
    sg13g2_buf_1 ob_y (.A(c3), .X(Y));
    sg13g2_buf_1 ob_z (.A(k3), .X(Z));
endmodule
