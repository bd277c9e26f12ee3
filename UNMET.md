# Not met yet

The one list of what the library does not do yet: every figure not reached,
and every cell, part and check it promises but has not built. `.ci/run`
prints it; no release is cut while it holds a row. Each row says why, and
where a figure is quoted, the command and commit of the run that made it.

## Figures not met

| # | figure | where it will come from |
|---|---|---|
| 4 | t_ce, t_dis and f_max = 1/(2(t_ce+t_dis)) (eqs. 4 and 5) at typ and slow on the extracted cells, with node thresholds for 1.2 V argued from the paper's | charge and discharge benches of the paper's Figs. 4-5; none run yet |
| 5 | Outputs under skewed phases; with them the simulation catch of two damages that only LVS catches now. A1 swapped with the HS hold clock (PH34 on type 3, PH12 on type 1): the extracted functional bench at the stated phase widths passes it on the NAND3s and NAND6s and fails it on the NAND9s (2 cycles). A1 swapped with the conventional foot clock (PH4 / PH2): the bench passes it on both conventional NAND3s, where the foot and the tree are one series stack. Run by `python3 -m tests.damage <cell>` (cases `input_hold_clock_swap`, `input_eval_clock_swap`; `build/<cell>/damage/report.txt`) in `make test` at commit b941423; reported, not judged | skew bench on the extracted netlist |
| 6 | Deepest stack that still evaluates, at typ and slow, fed through kit inverters and directly | depth sweep of the v2 NAND (row 22); none run yet |
| 7 | A pipeline of extracted cells run at the highest frequency where every vector is right (demonstrated f_max), beside the formula's f_max | pipeline bench with a bisection of fixed iteration count; none run yet |
| 8 | The HS outputs' fall transition within the library's own max_transition (0.6408 ns) at slow. The slow tables give, over 1-10 fF: NAND3 0.423-1.222 ns, NAND6 0.554-1.599 ns, NAND9 0.714-2.004 ns (`lib/lib/afpg_stdcell_slow_1p08V_125C.lib`, which `make test` regenerates and compares at every commit); the routed block's OpenSTA reports max-slew violations on the HS outputs at slow, worst `ub9/X` 1.248 ns (`make build/block/block.ok`, `build/block/sta/limits.rpt`, commit b941423); typ is within | limits that agree with the tables |
| 9 | KLayout LVS passing a schematic whose four NMOS are all just inside KLayout's relative 1e-6 W/L tolerance at once (W up on one, W down on another, L up, L down; 0.98 of the way to the limit): the kit deck reports a match, but its .lvsdb cross-reference gives a net between two of those devices the status Mismatch (t1 on the NAND3s; t1 and t3 on the NAND6s and NAND9s), and the LVS stage, which also reads the cross-reference (it is where a swapped pin pair shows), fails. Each of the four alone passes, and each just past fails naming its device. Seen on every cell (`python3 -m tests.damage <cell>`, case `klayout_inside`, reported as a known miss; `make test` at commit b941423) | a verdict that reads the cross-reference without losing the pin-swap catch, or a reason from KLayout |
| 10 | The largest load a drive-1 cell states: `max_capacitance` 0.010 pF on every X (`lib/lib/*.lib`), against 0.300 pF on the outputs of the kit's drive-1 cells (`sg13g2_inv_1`, `sg13g2_nand3_1` in the kit's typ and slow Liberty). 10 fF is about 3.5 kit `sg13g2_inv_1` inputs (2.87 fF each at typ). Before the phases were shortened to the widths the cells state, the tables reached 0.0648 pF | limits that agree with the tables at the stated widths |
| 11 | Each cell's minimum charge/evaluate, evaluation and discharge/hold widths as `min_pulse_width` on its clock pins, every table characterized at exactly those widths, and OpenSTA reporting a clock faster than them | phase-width characterization; not written yet |
| 12 | Setup and hold from a functional criterion (X within 10 % of a rail at the end of evaluation and still at the end of the hold window, by a bisection of fixed iteration count). An audit with benches written apart from `afpg/charz`, on the same extracted NAND3 netlist, found hold_rising 1.4-1.7 times optimistic under today's 50 % push-out criterion and setup_falling more than 10 % optimistic at 5 ns phases; that audit is not part of this repository and was not re-run here | constraint characterization with the functional criterion |
| 13 | The precharge in the models: the Liberty state model and the Verilog model setting X to 1 while the precharge clock is active; the Verilog model driving each reg from one always block and clean in `yosys -p "read_verilog -specify ...; proc; check -assert"` (at commit 9be4beb, on `lib/verilog/afpg_stdcell.v`: the HS modules alone give "multiple conflicting drivers" for `state` in every HS cell, and the conventional modules stop `read_verilog` at a syntax error on their `realtime` list) | model writers |
| 14 | At max_capacitance, X valid within the stated evaluation width at slow and its transition within max_transition; a case at the limit passing and at 1.1 times it failing | limits that agree (rows 8 and 10) |
| 15 | Area per input against the chained `sg13g2_nand4_1` plus the kit latch `sg13g2_dlhq_1` that a static pipeline stage needs (the chain alone is in `reports/cells.md`) | cell report; not written yet |
| 16 | internal_power on X and on each clock pin, leakage_power per state and per cell; OpenSTA `report_power` on the routed block giving each dynamic cell non-zero internal power; the energy of one cell in a four-phase ngspice run within 10 % of the Liberty's | power characterization; not written yet |
| 17 | An audit of the setup and hold tables written apart from `afpg/charz` (each of the four kinds at three table points or more per corner, with its own pass criterion), and of power, leakage and `min_pulse_width` once they exist (rows 11 and 16); `max_capacitance` is a limit, row 14. A fault in the Liberty writer that changes a constraint table (every `setup_rising` table halved, say) is not caught: those tables are held only to the characterization's own results, to the release check's comparisons of views written by that same writer and to the Verilog models written from them. The delays, transitions and pin capacitances are audited (`afpg.audit.check`, in `make signoff` and `make test`) | audit of the constraint tables; not written |
| 18 | Each cell's area, delay at a common load and energy per operation beside the kit's nearest static equivalent (`sg13g2_nand3_1`, the chained `sg13g2_nand4_1`, with and without `sg13g2_dlhq_1`) | kit comparison report; needs row 16 |
| 32 | `.ci/run` on a clean clone within 60 minutes on two cores (`taskset -c 0,1`, empty HOME). At commit 30af58c it passed in 4787 s (79.8 min; nothing else running on the machine): `test_routed_block` 2500 s, most of it the NAND6 and NAND9 characterization (`results.json` runtime_s: NAND9 typ 1626.5 s and slow 1461.5 s, NAND6 typ 695.9 s and slow 736.2 s, two corners at a time), the central cells 916 s, the damage suite 650 s, the deep cells 428 s, the issue cases about 40 s. The same build steps took 759 s (central cells) and 1744 s (block) in the 3270 s run of commit 63acffe on this kind of machine before, so the machine ran slower; either way the hour has no margin. At commit f2fcc88 (the release check held to the cells' views and arc records) it passed in 5244 s: `test_routed_block` 2748 s (NAND9 typ 1787.2 s and slow 1704.3 s, NAND6 typ 786.3 s and slow 814.2 s), the central cells 893 s, the damage suite 711 s, the deep cells 508 s. At commit a810379 (issue 30) it passed in 5492 s: `test_routed_block` 2994 s, the central cells 988 s, the damage suite 748 s, the deep cells 413 s. At commit f835a83 (issue 31) it passed in 2358 s (39.3 min; nothing else running): `test_routed_block` 1220 s (NAND9 typ 791.2 s and slow 742.4 s, NAND6 typ 356.5 s and slow 357.3 s), the central cells' build 449 s, the damage suite's build 302 s, the deep cells' build 219 s (each its first test's set-up): the same simulations in less than half the time of the run at f2fcc88, so the host ran faster, not the code. At commit 4fd2638 (issue 31) it passed in 4503 s (75.1 min; nothing else running): `test_routed_block` 2402 s (NAND9 typ 1578.5 s and slow 1395.2 s, NAND6 typ 658.6 s and slow 753.5 s), the central cells' build 843 s, the damage suite's build 525 s, the deep cells' build 410 s, on a slower host again. At commit 7dab379 (issue 32) it passed in 5237 s (87.3 min; nothing else running): `test_routed_block` 2375 s (NAND9 typ 1503.4 s and slow 1363.1 s, NAND6 typ 726.0 s and slow 711.8 s), the central cells' build 1173 s, the damage suite's build 683 s, the deep cells' build 446 s; the XOR against the kit now takes about 0.4 s a cell. At commit 6408231 (issue 32) it passed in 4609 s (76.8 min; nothing else running): `test_routed_block` 2445 s (NAND9 typ 1606.1 s and slow 1456.2 s, NAND6 typ 668.5 s and slow 691.5 s), the central cells' build 840 s, the damage suite's build 605 s, the deep cells' build 398 s. At commit 5825d43 (issue 40) it passed in 5612 s (93.5 min; nothing else running): `test_routed_block` 2711 s (NAND9 typ 1648.5 s and slow 1496.7 s, NAND6 typ 892.0 s and slow 896.2 s), the central cells' build 1240 s, the damage suite's build 738 s, the deep cells' build 431 s; the Verilog timing check adds about 1 s a release-check run. At commit abb9442 (issue 40, after review) it passed in 5436 s (90.6 min; nothing else running): `test_routed_block` 2730 s (NAND9 typ 1733.0 s and slow 1643.7 s, NAND6 typ 836.5 s and slow 818.3 s), the central cells' build 1022 s, the damage suite's build 732 s, the deep cells' build 506 s. At commit 5c2d3b0 (issue 41: the Liberty audit, the arc deck at 5 ps steps) it passed in 5464 s (91.1 min; nothing else running): `test_routed_block` 2719 s (NAND9 typ 1764.3 s and slow 1627.7 s, NAND6 typ 800.5 s and slow 823.3 s), the central cells' build 1049 s, the damage suite's build 619 s, the deep cells' build 593 s. At commit 7a22c78 (issue 42: the reports held to their sources) it passed in 5354 s (89.2 min; nothing else running): `test_routed_block` 2762 s (NAND9 typ 1690.3 s and slow 1524.8 s, NAND6 typ 912.1 s and slow 908.5 s), the central cells' build 925 s, the damage suite's build 619 s, the deep cells' build 551 s; the reports' audit adds about 1 s. At commit c763b48 (issue 42, after review) it passed in 4879 s (81.3 min; nothing else running): `test_routed_block` 2358 s (NAND9 typ 1432.6 s and slow 1308.4 s, NAND6 typ 772.7 s and slow 761.4 s), the central cells' build 795 s, the damage suite's build 727 s, the deep cells' build 513 s. The hour holds on the faster host and not on the slower ones, so the row stays | fewer simulations for the same answer in the constraint search (the warm-up cycle is about 40 % of a NAND9 constraint deck's simulated time); not started |

## Cells the generator accepts and the library does not build

`tests/test_01_spec.py` expands the patterns of this table (bash braces) and
fails when a cell name that `afpg.spec.parse_name` accepts is neither in
`LIBRARY` nor here, or when a name here is built or not accepted.

| # | cells | why not built |
|---|---|---|
| 19 | `afpg_nand{3,6,9}_v1t{1,3}_1` | The first version (the paper's Section II-A, Fig. 1): `afpg.topology.build` has no topology for it yet and refuses the name. |
| 20 | `afpg_nand{3,6,9}_v3t{1,3}_1` | The third version (Section II-C, Fig. 3): `afpg.topology.build` writes its transistors, but no layout, sign-off or characterization of it has been run; its DC current in the charge/evaluate phase needs a leakage and power view (row 16) first. |
| 21 | `afpg_aoi{1..15}_{v1,v2,v3,c4}t{1,3}_1` | AND-OR cells: the function is named in `afpg.spec.FUNCTIONS`, but no AND-OR tree is written yet (`afpg.topology.build` refuses it). |
| 22 | `afpg_nand{1,2,4,5,7,8,10..15}_v2t{1,3}_1` | Second-version NANDs at the other depths up to the paper's 15: the cells of the deepest-stack sweep (row 6), not library cells; none generated yet. |
| 23 | `afpg_nand{1,2,4,5,7,8,10..15}_{v1,v3}t{1,3}_1` | First and third versions at the other depths: as rows 19, 20 and 22. |
| 24 | `afpg_nand{1,2,4..15}_c4t{1,3}_1` | The conventional gate beyond the NAND3 of the paper's Figs. 6-9, the one reference every HS figure is compared with; no deeper conventional cell is built. |

## Parts not built

| # | part | why not built |
|---|---|---|
| 25 | The 4-bit carry generator of the paper's Fig. 13 (Section V), as a block of library cells through the flow | Needs the AND-OR cells (row 21). |
| 26 | Drive strengths other than 1 | `afpg.spec.CellSpec` accepts drive 1 only; no sizing for a larger drive is written. |

## Issue cases that still fail

`make test` runs every case the issues name (`../shared/cases/c-*/`, each
from the project root after the build; `tests/issue_cases.py`). A case that
fails and is listed here is a miss, printed by the run and not failing it;
one that fails unlisted, or cannot run, fails the run. Each row is a fault
the library has, until its case passes.

| # | case | issue | what the case shows |
|---|---|---|---|
