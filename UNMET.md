# Figures not yet met

The one list of what the library does not do yet. `.ci/run` prints it; no
release is cut while it holds a row.

| # | figure | where it will come from |
|---|---|---|
| 4 | t_ce, t_dis, f_max = 1/(2(t_ce+t_dis)) at typ and slow | charge/discharge benches of Figs. 4-5 |
| 5 | Outputs under skewed phases (also the simulation catch of the A1<->PH34 swap damage, which only LVS catches now: at nominal timing that swap still computes NAND) | skew bench on the extracted netlist |
| 6 | Deepest stack that still evaluates | depth sweep at typ and slow |
| 8 | The HS outputs' fall transition within the library's own max_transition (0.6408 ns) at slow: the slow tables give 0.72-2.00 ns over 1-10 fF (NAND3 0.43-1.22 ns), so the routed block's OpenSTA reports max-slew violations on every HS X at slow (worst ub9/X 1.25 ns); typ is within | limits that agree with the tables (issue 8) |
