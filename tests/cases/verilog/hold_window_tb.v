// One evaluation of a type-3 NAND3 model with input `RISE low and the others
// high (X evaluates high); `AT ns after the evaluation ends, while X is held,
// `RISE rises, as its type-1 driver precharging would. Prints "X <value>"
// just before the next precharge. Defines: CELL (module), RISE (A1/A2/A3),
// AT (ns), CONVENTIONAL for the c4 pins (PH3N, PH4), else the HS pins
// (PH3N, PH12, PH34). Phases 2.5 ns, 0.2 ns apart: T3 5.6-8.1, T4 8.3-10.8,
// T1 11.0-13.5, T2 13.7-16.2, next T3 from 16.4.
`timescale 1ns/1ps
module tb;
    reg A1 = 1, A2 = 1, A3 = 1, PH3N = 1, PH12 = 0, PH34 = 0, PH4 = 0;
    wire X;
`ifdef CONVENTIONAL
    `CELL dut (.A1(A1), .A2(A2), .A3(A3), .PH3N(PH3N), .PH4(PH4), .X(X));
`else
    `CELL dut (.A1(A1), .A2(A2), .A3(A3), .PH3N(PH3N), .PH12(PH12), .PH34(PH34), .X(X));
`endif
    initial begin
        `RISE = 0;
        #5.6  PH3N = 0; PH34 = 1;
        #2.5  PH3N = 1;
        #0.2  PH4 = 1;
        #2.5  PH4 = 0; PH34 = 0;
    end
    initial begin #10.8; #(`AT) `RISE = 1; end
    initial begin #11.0 PH12 = 1; #5.2 PH12 = 0; end
    initial begin #16.39 $display("X %b", X); $finish; end
endmodule
