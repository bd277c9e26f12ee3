# Cells of afpg_stdcell

Made by `make report` (`python3 -m afpg.report`); `make test` regenerates it at the commit that holds this file and fails on any difference (`build/report.ok`); `afpg.report_audit.cells` holds each figure to the cells' LEF and schematics and to the kit LEF, apart from the code that writes it.
Phase: the width of each of T1..T4 the cell states, phases 0.2 ns apart; every functional run and characterization uses it (largest Liberty load 10 fF).

| cell | width um | area um2 | devices | phase ns | period ns | um2/input | static equivalent | its um2 | its um2/input |
|---|---|---|---|---|---|---|---|---|---|
| afpg_nand3_v2t3_1 | 3.84 | 29.03 | 9 | 2.5 | 10.8 | 9.68 | sg13g2_nand4_1 | 10.89 | 3.63 |
| afpg_nand3_v2t1_1 | 3.84 | 29.03 | 9 | 2.5 | 10.8 | 9.68 | sg13g2_nand4_1 | 10.89 | 3.63 |
| afpg_nand6_v2t3_1 | 4.32 | 32.66 | 12 | 3.5 | 14.8 | 5.44 | sg13g2_nand4_1 x 2 + sg13g2_or2_1 | 30.84 | 5.14 |
| afpg_nand6_v2t1_1 | 4.32 | 32.66 | 12 | 3.5 | 14.8 | 5.44 | sg13g2_nand4_1 x 2 + sg13g2_or2_1 | 30.84 | 5.14 |
| afpg_nand9_v2t3_1 | 5.76 | 43.55 | 15 | 4.0 | 16.8 | 4.84 | sg13g2_nand4_1 x 3 + sg13g2_or3_1 | 45.36 | 5.04 |
| afpg_nand9_v2t1_1 | 5.76 | 43.55 | 15 | 4.0 | 16.8 | 4.84 | sg13g2_nand4_1 x 3 + sg13g2_or3_1 | 45.36 | 5.04 |
| afpg_nand3_c4t3_1 | 2.88 | 21.77 | 5 | 2.5 | 10.8 | 7.26 | sg13g2_nand4_1 | 10.89 | 3.63 |
| afpg_nand3_c4t1_1 | 2.88 | 21.77 | 5 | 2.5 | 10.8 | 7.26 | sg13g2_nand4_1 | 10.89 | 3.63 |

Target: a NAND9 at or below its static chain's area per input.
- afpg_nand9_v2t3_1: 4.84 um2/input against 5.04: met
- afpg_nand9_v2t1_1: 4.84 um2/input against 5.04: met
