# How the project is laid out

One Python module per stage, the cell description as data, outputs per cell in
`build/<cell>/`, committed views in a release tree `lib/`.

| stage | module | writes (under `build/<cell>/`) |
|---|---|---|
| description | `afpg/spec.py` (CellSpec, LIBRARY) | – |
| topology | `afpg/topology.py` | – |
| schematic | `afpg/cdl.py` | `<cell>.cdl` (M-cards, kit style) |
| layout | `afpg/layout/` (geometry as data: shared primitives, the HS placement, the conventional placement; pSD islands near a side extended to it as mask hints, `prims.psd_to_sides`) + `afpg/magic_tcl.py` (writer) | `layout/<cell>.tcl`, `<cell>.mag`, `<cell>.gds` |
| extraction | `afpg/extract.py` (Magic; each capacitor card's two nodes put in name order, then the cards sorted and numbered again, as Magic's order of cards and of a card's nodes changes from run to run), `afpg/extract_check.py` (devices, resistors and capacitance on every net a device touches) | `ext/<cell>.lvs.spice`, `ext/<cell>.pex.spice` |
| views | `afpg/lef.py`, `afpg/liberty.py`, `afpg/verilog.py` | `<cell>.lef`, `<cell>__<corner>.lib`, `<cell>.v` |
| characterization | `afpg/charz/` (ngspice benches at the cell's stated phases, `grid.phases`; `twin`: a type-1 cell takes its type-3 twin's results once their extractions are one circuit, `tests/test_02_checks.py` and `tests/test_12_garbled_sims.py`) | `char/<corner>/...` |
| Liberty audit | `afpg/audit/` (`deck`: its own stimulus and `.meas`; `check`: the record and the verdict) | `char/<corner>/audit/audit.json` |
| sign-off | `afpg/signoff/` (drawn: what a layout holds before a gate judges it; drc, abutment, lvs, xor, lefcheck, pinaccess; LVS in docs/lvs.md) | `drc/`, `abutment/`, `lvs/{klayout,netgen}/`, `xor/` |
| abutment beside the kit | `afpg/signoff/abutment.py <cell>` (the cell beside itself and beside every kit cell one row high, each as placed and flipped) | `build/<cell>/abutment/` |
| library abutment | `afpg/signoff/abutment.py --library` | `build/abutment/` |
| charge sharing | `afpg/charz/sharing.py` (the paper's Fig. 8 vector through the conventional and the HS NAND3) | `build/sharing/<corner>.json` |
| report | `afpg/report.py`, `afpg/conventional_report.py`; `afpg/report_audit/` (each figure read back from the Markdown and held to its source with readers of its own: the cells' LEF macros and schematics, the kit LEF, the Liberty constraint tables, `build/sharing/`), run before a report is written or compared | `build/report/{cells,conventional}.md` (committed in `reports/`) |
| block | `afpg/block/` (the pipeline block of every cell through OpenROAD-flow-scripts from the release tree; kit DRC, LVS; OpenSTA at every corner of `tests/cases/block/spec.toml`) | `build/block/` (`orfs/` is the flow's work folder) |
| four-phase discipline | `afpg/phasecheck.py` (+ `afpg/netlist_v.py`, a gate-level Verilog reader) | – (run on the block's netlists) |

Every stage module runs as `python3 -m afpg.<module> <cell> [...]` and is driven
by the Makefile; stage outputs depend only on their inputs (deterministic, no
timestamps in files), so Make rebuilds only what changed. Tests that show it:
the CDL written twice (`tests/test_01_spec.py`), the extraction run twice on
each cell's GDS (the NAND3s in `tests/test_12_garbled_sims.py`, the deeper cells in `tests/test_30_deep_cells.py`; four times on the NAND9 and a NAND3: the case c-pex-twice), and the committed reports and
release tree equal to a fresh build (`tests/test_30_deep_cells.py`).

Release tree (drops into a kit-style `libs.ref/afpg_stdcell/`):
`lib/lef/afpg_stdcell.lef`, `lib/lib/afpg_stdcell_<corner>.lib`,
`lib/verilog/afpg_stdcell.v`, `lib/cdl/afpg_stdcell.cdl`; `gds/afpg_stdcell.gds` is built, never committed. `build/release/` is a fresh tree of this build: the release check compares it with `lib/`, and the block's flow takes it. Both trees are written by the same `afpg.release`, so a fault there agrees with itself: the release check therefore also reads each tree's Liberty apart from that code, against every cell's characterized view in `build/<cell>/` (the header and each cell group, within 1 % or 0.5 ps) and against each cell's arc check (the simulated evaluation delay it records in `build/<cell>/char/<corner>/arccheck/arc.json`, within 5 % or 2 ps of the released table at the record's slew and load). The cells' views are written by one Liberty writer, so each tree's Liberty is also held to each cell's audit (`afpg.audit`, written apart from `afpg.charz`: its own four-phase stimulus from `afpg.topology.CLOCK_ACTIVE` and the stated widths, ngspice's `.meas` for every figure, only the extracted netlist shared; its figures in `build/<cell>/char/<corner>/audit/audit.json`): `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` at the four corners and the middle of the grid within 5 % or 2 ps of the simulated figure, each pin's `rise_capacitance`, `fall_capacitance` and `capacitance` within 5 % or 0.1 fF. The setup and hold tables are not audited (UNMET.md). The Verilog of each tree is likewise held to that tree's typ Liberty apart from `afpg.verilog`, which writes the models (`afpg.signoff.verilog_timing`): each model runs in Icarus on a four-phase stimulus of the check's own, X's rise after the falling edge of its `falling_edge` arc's clock and its fall after the rising edge of its `rising_edge` arc's clock measured within 0.5 ps of the tables' middle entries (the models state whole ps); each conventional model's windows are tried with an input edge 2 ps inside (X unknown) and 2 ps outside (X its logic value) of each constraint table's largest figure; and the `$setuphold` lines, which Icarus does not act on, are read: one per constraint table, its edges from the timing type and constraint, its limit the middle entry (0 when negative) within 0.5 ps, no other line.

Tests in `tests/` are ordered by level (OpenRAM style), in the order CI
needs them: `test_0*` the kit, the description and the checks' own boundary
cases (no flow, no simulation: the block spec against its SDC, config and
Liberty headers, the four-phase discipline check on its cases), `test_10` the
central cells (the HS and the conventional NAND3s) through every per-cell
gate, then the abutment gate on its boundary (an HS and a conventional NAND3
built by a copy of `afpg/` with the planted bug `tests/patches/no_psd_reach.patch`
must fail it with pSD.b, `abutment_red.ok`),
`test_13` the per-corner benches with one corner wrong (functional and arc),
`test_15` the Fig. 8 charge-sharing
bench (a deck of its own, `tests/cases/sharing/fig8.sp`, sharing no code
with `afpg.charz.sharing`, against its figure), `test_20` the routed block, `test_30` the deeper cells, the
library abutment, the report and the release tree, `test_50` the damaged
copies of every cell. A group is first built in one parallel `make -k`, then each gate is
asked for in level order. After pytest, `make test` runs the cases the
issues name (`python3 -m tests.issue_cases`: the fixed list in that file and
any other folder in `../shared/cases/`; a failing case is a miss only where
UNMET.md's table of issue cases lists it). Inputs the project writes live in `tests/cases/`,
files from elsewhere in `tests/fixtures/`.

Test machinery stays out of the product: `tests/damage/` makes the damaged
copies and judges them (`python3 -m tests.damage <cell>`: GDS edits located
from labels, connectivity and the LEF; CDL, LEF and Liberty text edits; each
copy through the product's own stage commands; the verdict must give the
damage's reason; a type-1 cell shown to be its type-3 twin renamed, in its
GDS, labels, CDL, LEF and extraction, takes the twin's DRC, LVS and LEF
verdicts and runs its own simulations, `tests/damage/twin.py`), `tests/planted.py` applies a planted bug
(`tests/patches/*.patch`, each saying in its first lines that it is a
deliberate test bug) to a copy of `afpg/` and runs the product's gate on what
the copy builds; `tests/damage.mk` holds their Make rules. The product's
commands have no switch that plants a fault, skips a comparison or turns a
verdict round.

Inputs that are missing or garbled. A stage reads only whole inputs
(`afpg/inputs.py`: `need` for a file that must be there and not empty,
`read_gds` for a GDS that must read and hold its cell, `InputError` for an
input that is there but unusable); `afpg.cli.run` turns a missing or unusable
input into one line `error: ...` and exit status 1, and a stage checks its
inputs before it writes anything. Every report a gate reads must hold each
section its reader expects, and a tool's exit status must agree with its
report: a layout with nothing to check is no input (`afpg.signoff.drawn`:
no shape on any `*.drawing` layer of the kit's `sg13g2.lyp` but the placement
boundary and TEXT, or a library cell with fewer GatPoly-over-Activ gates
than its topology's devices), refused by DRC, abutment (for each cell of the
array: beside drawn kit cells an empty one would pass) and the LEF check,
which also refuses a macro with no PIN and fails one whose PINs are not the
topology's ports; a kit DRC run counts only with the runner's closing summary, each
runset's completion line, one `.lyrdb` with its rule list and its `<items>`,
every item of a listed rule (`afpg.signoff.drc.read_run`); LVS names a
deck log or `.lvsdb` missing or unreadable and a netlist cut before `.ENDS`;
a waveform must name the vectors the deck saved and reach its stop time, and
no sample is read outside it (`afpg.charz.bench`); the LEF, Liberty, CDL,
SPEF, Verilog and JSON readers name the file and line they cannot parse;
every reader of a Liberty number (`afpg.charz.libread.table` and `number`:
the arc check, the Verilog writer, the conventional report, the spec test)
takes it in ns and pF through the file's `time_unit` and
`capacitive_load_unit`, refuses a file that lacks either or states one in a
form it does not read, and the Liberty comparison states its absolute terms
in the committed file's units (`test_05`, `test_12`, `test_13`, `test_03`);
the release writers and the Liberty comparison fail on a missing cell;
extraction fails when any part Magic was asked for fails, and refuses a
parasitic netlist without devices, resistors or capacitor cards, one whose
capacitor card does not read, or one where a net a device touches has no
capacitance (`afpg.extract_check`: the limit is above zero
per net, so a threshold that leaves every net at least one capacitor passes);
OpenSTA's metrics,
limits and annotation reports are read section by section
(`afpg.block.sta`). The tests that hold each gate to this, on copies of the
built views with one input removed, emptied, truncated, a section dropped or
a line added, its tool off `PATH` or killed after a count of output lines
(`tests/tools.py`): `test_06` (every stage before its inputs exist),
`test_11` (DRC, abutment, LVS, Netgen, XOR, LEF check, pin access), `test_12`
(extraction, functional and arc benches, twin check), `test_16` (charge
sharing), `test_21` (the block's flow, DRC, LVS, STA), `test_03` / `test_04`
(the spec test and the phase check), `test_41` (Liberty regeneration, release
check with a cell's view or arc record garbled, view writers, report diff),
`test_05_audit_verdict` and `test_42` (the Liberty audit's record, Liberty or netlist garbled, ngspice
off `PATH` or killed, an X that never switches) and `test_51` (the damage suite).

Checks over several items. A check that judges several corners, clocks,
pins, orientations, layers, views or table entries has a case where exactly
one item is just past its limit while every other item is judged and passes,
and the same case just inside, which passes:

| check | the one item | test |
|---|---|---|
| functional run | slow only (a capacitor on X of the NAND3 v2t3: 10.4688 fF puts one slow sample 2 mV past 10 % of VDD, 10.3125 fF 3 mV inside; typ passes both; values from `tests/bisect_slow_only.py`) | `test_13` |
| arc re-simulation | the slow Liberty's checked entry 1.02 / 0.98 tolerances from the simulation, typ as built | `test_13` |
| block STA | one clock, one kind, one corner: setup at slow (PH2, an SDC uncertainty on PH2 only), hold at slow (PH34, a release copy whose slow hold tables on PH34 are raised), hold and setup at typ (PH4); slack -2 ps fails naming corner, kind and clock, +2 ps passes | `test_20` |
| pin access | pin B one position short in one orientation of an off-grid cell, in each orientation in turn | `test_02` |
| XOR against the kit | one of Activ, GatPoly, Metal1 equal to a kit cell's and the others 5 nm off, and the reverse: never a copy; all equal: a copy; each of the eight orientations, equal and one layer 5 nm off; a double row of two kit cells with one row's layer 5 nm off, the other row still found, each row and layer in turn; a bar of the cell's own flush with the kit cell's box (found) and 5 nm into it (not), on each side; `tests/patches/xor_r0_only.patch` and `xor_whole_only.patch` fail the gate by its self-check | `test_02_xor` |
| release check | one view (LEF, CDL, Verilog, GDS, each Liberty corner) of one cell changed, the miss naming view and cell, the eight other views passing | `test_41` |
| Verilog timing against the Liberty | one table of one cell (an HS and a conventional NAND3, rise and fall) 0.6 ps from the model's delay above and below (fails), 0.4 ps (passes); one conventional window's largest entry 2.6 ps wider (the inside edge judged wrong) or narrower (the outside edge), 1.4 ps either way passes, each of the four constraint kinds; one `$setuphold` limit 0.6 / 0.4 ps either way, a negative hold as 0, an edge or a place swapped, a line lost or added; the other cells and entries passing; writer faults `tests/patches/verilog_{c4_delays_swapped,delay_first_entry,window_least,setup_as_hold}.patch` refused on every cell they touch | `test_05_verilog_timing` |
| release Liberty against the cells' views | the same entry of one cell changed in both trees (as one faulty release code writes them), at each corner, up and down, 1.1 % / 0.9 % (and 0.6 / 0.4 ps where 0.5 ps is the larger term): one miss per tree naming the cell and table past the limit, none inside; the header, a unit line, a cell dropped, twice or not built; `tests/patches/release_type1_slow_from_typ.patch` refused naming the type-1 cells only | `test_41` |
| Liberty audit | each of the four timing tables of a made-up cell at a point where 2 ps is the larger term and one where 5 % is, and each pin's three capacitances, 1.02 / 0.98 tolerances above and below the simulated figure, every other entry passing; on the release trees, one cell's `rise_transition` at one corner 1.02 / 0.98 tolerances above, the other corner and cells passing; each entry type halved, doubled, swapped with its other edge, turned over or transposed in both trees; `tests/patches/audit_tolerance_min.patch` and `audit_points_as_listed.patch` caught by the boundary tests, `audit_rise_on_fall_edge.patch` (a swapped edge in the audit's measurement) failing the built cell's correct Liberty | `test_05_audit_verdict`, `test_42` |
| release Liberty against the arc records | one cell's record at one corner moved 1.02 / 0.98 tolerances above and below the released table, every other record as simulated | `test_41` |
| reports against their sources | each figure of a cells.md row and of a conventional.md table row one unit of its last place up and down, the one miss naming it and every other figure passing; half a unit either way the edge; a static equivalent other than the kit's least chain; the NAND9 target's verdict on either side of equal areas; a conventional pin just past the 0.2 ns gap bound; rows, columns, the clocking sentence, the hold window and the Fig. 8 rows garbled; the kit LEF, a Liberty and a Fig. 8 record garbled or missing (errors); report-code bugs `tests/patches/report_{library_row_height,or_of_two}.patch` and `conventional_{first_entry,late_least}.patch` refused with nothing written; audit bugs `tests/patches/report_audit_{least,kit_height,whole_unit}.patch` caught by the boundary tests | `test_07_report_audit` |
| Liberty comparison | one entry of one table of one cell 1.1 % off (fails) or 0.9 % (passes) with every other entry 0.9 % off; 0.51 / 0.49 ps on an entry where 0.5 ps is the larger term | `test_05` |

Least and greatest values that are judged, reported or written are tested on
unequal inputs in both orders, so that min for max, or first or last for
either, fails: the least slack (`least.tcl` under `sta`, `afpg.block.sta.least`
and each corner's slack against its clocks'), the fewest pin-access positions
(`afpg.signoff.pinaccess.fewest`), the arc tolerance `max(5 %, 2 ps)` with each
term the larger (and `tests/patches/arc_tolerance_min.patch` caught), the
Liberty comparison's relative base (the larger magnitude), the Liberty
writer's `max_capacitance`, `min_capacitance`, `max_transition` and library
defaults from grids given in any order, and `afpg.charz.libread.table_max`
(`test_15` takes its own maximum rather than the product's), and the Verilog
timing check's largest and middle entry of a table (`test_05_verilog_timing`,
with `tests/patches/verilog_timing_least.patch` refusing the committed tree),
and the Liberty audit's grid corners (least and greatest slew and load, from
an index in ascending, descending or another order; `test_05_audit_verdict`),
and the conventional report's largest entry of each constraint table and
largest distance of the bound pins' hold figures from the end of the hold
window (`afpg.conventional_report` and its audit, each in both orders of
unequal entries; `test_07_report_audit`).

Conventions for runs: one run folder per worker, `ngspice` with one thread
(`set num_threads=1` in the `.spiceinit` beside the deck), `PDK=ihp-sg13g2` in the
environment of every ngspice run, fixed seeds, limits by count never by seconds.
A missing kit is reported as `nokit` and fails (`afpg.tech.kit_missing()`;
`tests/test_02_checks.py`, `test_stage_without_kit_fails_loudly_and_writes_nothing`).
