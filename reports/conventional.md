# The conventional four-phase reference cells

Made by `make report` (`python3 -m afpg.conventional_report`); `make test` regenerates it at the commit that holds this file and fails on any difference (`build/report.ok`); `afpg.report_audit.conventional` holds each figure to the Liberty tables and the Fig. 8 records, apart from the code that writes it. Topology and clocking: `docs/topology.md`.

## When the conventional cell works

Its X hangs on the NMOS tree and is isolated only by the off foot, so while X is held high a rising input joins it to tree nodes the foot emptied. Its Liberty states the windows that keep X within 10 % of its rail: they were searched at the smallest Liberty load, where sharing costs X the most.

### afpg_nand3_c4t3_1 (type 3)

Precharges in T3 (PH3N low), evaluates in T4 (PH4 high), holds X in T1 and T2. Stated phase width 2.5 ns, 0.2 ns apart; the hold window (end of evaluation to the next precharge) is 5.6 ns. Largest figure of each Liberty table, ns:

| corner | pin | rise: setup to PH4 rising | fall: setup to PH4 rising | fall: hold after PH4 rising | rise: hold after PH4 falling |
|---|---|---|---|---|---|
| typ_1p20V_25C | A1 | 0.376 | 0.229 | 0.430 | 0.055 |
| typ_1p20V_25C | A2 | 0.288 | 0.090 | 0.449 | 5.283 |
| typ_1p20V_25C | A3 | 0.596 | 0.164 | 0.498 | 5.532 |
| slow_1p08V_125C | A1 | 0.391 | 0.347 | 0.459 | -0.015 |
| slow_1p08V_125C | A2 | 0.295 | 0.120 | 0.518 | 5.199 |
| slow_1p08V_125C | A3 | 0.676 | 0.112 | 0.566 | 5.532 |

- Every input must settle, as the table says, before PH4 rises, and change only while the cell precharges (PH3N low): a rise just before evaluation joins tree nodes the precharge did not reach to X (the paper's Fig. 7/8).
- A2, A3: may not rise while X is held (their hold figures end at most 0.40 ns before the hold window does); a gate that precharges during this cell's hold must not drive them.
- A1 (next to the foot, only the foot node below it): its hold figure is within the 0.2 ns gap, so it may be driven by a gate of the other type, which precharges as this cell's hold begins.

### afpg_nand3_c4t1_1 (type 1)

Precharges in T1 (PH1N low), evaluates in T2 (PH2 high), holds X in T3 and T4. Stated phase width 2.5 ns, 0.2 ns apart; the hold window (end of evaluation to the next precharge) is 5.6 ns. Largest figure of each Liberty table, ns:

| corner | pin | rise: setup to PH2 rising | fall: setup to PH2 rising | fall: hold after PH2 rising | rise: hold after PH2 falling |
|---|---|---|---|---|---|
| typ_1p20V_25C | A1 | 0.376 | 0.229 | 0.430 | 0.055 |
| typ_1p20V_25C | A2 | 0.288 | 0.090 | 0.449 | 5.283 |
| typ_1p20V_25C | A3 | 0.596 | 0.164 | 0.498 | 5.532 |
| slow_1p08V_125C | A1 | 0.391 | 0.347 | 0.459 | -0.015 |
| slow_1p08V_125C | A2 | 0.295 | 0.120 | 0.518 | 5.199 |
| slow_1p08V_125C | A3 | 0.676 | 0.112 | 0.566 | 5.532 |

- Every input must settle, as the table says, before PH2 rises, and change only while the cell precharges (PH1N low): a rise just before evaluation joins tree nodes the precharge did not reach to X (the paper's Fig. 7/8).
- A2, A3: may not rise while X is held (their hold figures end at most 0.40 ns before the hold window does); a gate that precharges during this cell's hold must not drive them.
- A1 (next to the foot, only the foot node below it): its hold figure is within the 0.2 ns gap, so it may be driven by a gate of the other type, which precharges as this cell's hold begins.

## Fig. 8: a held 1 and a rising input

A type-3 NAND3 fed by three type-1 NAND3s of its own family evaluates X high with A3 low and A1 = A2 = 1; in the next T1 the driver of A3 precharges, so A3 rises while X is held (X loads: a kit inv_1 and 2 fF; `afpg.charz.sharing`). `tests/test_15_charge_sharing.py` runs the same vector through a separate ngspice deck, `tests/cases/sharing/fig8.sp`, that shares no stimulus or measurement code with `afpg.charz.sharing`, and fails when their held X disagree.

| corner | family | X after evaluation V | X at the end of the hold V | 0.9 VDD V |
|---|---|---|---|---|
| typ_1p20V_25C | conventional four-phase | 1.284 | 0.881 | 1.080 |
| typ_1p20V_25C | HS-PDCMOS second version | 1.280 | 1.271 | 1.080 |
| slow_1p08V_125C | conventional four-phase | 1.160 | 0.798 | 0.972 |
| slow_1p08V_125C | HS-PDCMOS second version | 1.156 | 1.144 | 0.972 |
