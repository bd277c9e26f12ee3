# Figures not yet met

The one list of what the library does not do yet. `.ci/run` prints it; no
release is cut while it holds a row.

| # | figure | where it will come from |
|---|---|---|
| 4 | t_ce, t_dis, f_max = 1/(2(t_ce+t_dis)) at typ and slow | charge/discharge benches of Figs. 4-5 |
| 5 | Outputs under skewed phases; with them the simulation catch of two damages that only LVS catches now. A1 swapped with the HS hold clock (PH34 on type 3, PH12 on type 1): the extracted bench at nominal timing passes it on the NAND3s and NAND6s and fails it on the NAND9s (2 cycles). A1 swapped with the conventional foot clock (PH4 / PH2): the bench passes it on both conventional NAND3s, where the foot and the tree are one series stack. Both runs are in the damage suite, reported and not judged (`python3 -m tests.damage <cell>`, cases `input_hold_clock_swap`, `input_eval_clock_swap`, build/<cell>/damage/report.txt) | skew bench on the extracted netlist |
| 6 | Deepest stack that still evaluates | depth sweep at typ and slow |
| 8 | The HS outputs' fall transition within the library's own max_transition (0.6408 ns) at slow: the slow tables give 0.72-2.00 ns over 1-10 fF (NAND3 0.43-1.22 ns), so the routed block's OpenSTA reports max-slew violations on every HS X at slow (worst ub9/X 1.25 ns); typ is within | limits that agree with the tables (issue 8) |
| 9 | KLayout LVS passing a schematic whose four NMOS are all just inside KLayout's relative 1e-6 W/L tolerance at once (W up on one, W down on another, L up, L down; 0.98 of the way to the limit): the kit deck reports a match, but its .lvsdb cross-reference gives a net between two of those devices the status Mismatch (t1 on the NAND3s; t1 and t3 on the NAND6s and NAND9s), and the LVS stage, which also reads the cross-reference (it is where a swapped pin pair shows), fails. Each of the four alone passes, and each just past fails naming its device. Seen on every cell (`python3 -m tests.damage <cell>`, case `klayout_inside`, reported as a known miss) | a verdict that reads the cross-reference without losing the pin-swap catch, or a reason from KLayout |
