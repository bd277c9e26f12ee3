* Fig. 8 vector, a deck of its own for tests/test_15_charge_sharing.py: it shares
* no stimulus or measurement code with afpg.charz.sharing, whose figure it checks.
* Per family three type-1 NAND3s drive a type-3 NAND3: d3 (all inputs high)
* evaluates low in T2 and precharges high in the next T1; d1, d2 (A1 low) stay
* high. So the victim evaluates X high in T4 with A3 low and A1 = A2 = 1, and
* A3 rises in T1 + T2 while X is held. Placeholders: $$CORNER $$TEMP $$VDD $$NETLISTS
* and the times in ns ($$W phase, $$G gap, $$P period, $$TR 0-100 % ramp).
.lib cornerMOSlv.lib $CORNER
.include sg13g2_stdcell.spice
$NETLISTS
.temp $TEMP
.option reltol=1e-4 abstol=1e-13 vntol=1e-7
.param vdd=$VDD w=${W}n g=${G}n p=${P}n tr=${TR}n
VDD VDD 0 {vdd}
VSS VSS 0 0
* Phase k of a cycle starts (50 %) at g + (k-1)*(w+g) and lasts w.
VPH1N PH1N 0 PULSE({vdd} 0 {g-tr/2} {tr} {tr} {w-tr} {p})
VPH2  PH2  0 PULSE(0 {vdd} {2*g+w-tr/2} {tr} {tr} {w-tr} {p})
VPH3N PH3N 0 PULSE({vdd} 0 {3*g+2*w-tr/2} {tr} {tr} {w-tr} {p})
VPH4  PH4  0 PULSE(0 {vdd} {4*g+3*w-tr/2} {tr} {tr} {w-tr} {p})
VPH12 PH12 0 PULSE(0 {vdd} {g-tr/2} {tr} {tr} {2*w+g-tr} {p})
VPH34 PH34 0 PULSE(0 {vdd} {3*g+2*w-tr/2} {tr} {tr} {2*w+g-tr} {p})

* conventional: drivers A1 A2 A3 PH1N PH2 X, victim A1 A2 A3 PH3N PH4 X
XCD1 VSS VDD VDD PH1N PH2 ca1 VDD VSS afpg_nand3_c4t1_1
XCD2 VSS VDD VDD PH1N PH2 ca2 VDD VSS afpg_nand3_c4t1_1
XCD3 VDD VDD VDD PH1N PH2 ca3 VDD VSS afpg_nand3_c4t1_1
XCV  ca1 ca2 ca3 PH3N PH4 cx VDD VSS afpg_nand3_c4t3_1
XCL  cy cx VDD VSS sg13g2_inv_1
CCW  cx 0 2f

* HS-PDCMOS: drivers A1 A2 A3 PH1N PH34 PH12 X, victim A1 A2 A3 PH3N PH12 PH34 X
XHD1 VSS VDD VDD PH1N PH34 PH12 ha1 VDD VSS afpg_nand3_v2t1_1
XHD2 VSS VDD VDD PH1N PH34 PH12 ha2 VDD VSS afpg_nand3_v2t1_1
XHD3 VDD VDD VDD PH1N PH34 PH12 ha3 VDD VSS afpg_nand3_v2t1_1
XHV  ha1 ha2 ha3 PH3N PH12 PH34 hx VDD VSS afpg_nand3_v2t3_1
XHL  hy hx VDD VSS sg13g2_inv_1
CHW  hx 0 2f

* evaluation in T4 of cycle 1; held through T1 + T2 of cycle 2, A3 high at the end of T1
.tran 2p {3*p}
.meas tran c_eval FIND v(cx) AT={2*p}
.meas tran c_held FIND v(cx) AT={2*p+2*g+2*w}
.meas tran c_a3   FIND v(ca3) AT={2*p+g+w}
.meas tran h_eval FIND v(hx) AT={2*p}
.meas tran h_held FIND v(hx) AT={2*p+2*g+2*w}
.meas tran h_a3   FIND v(ha3) AT={2*p+g+w}
.end
