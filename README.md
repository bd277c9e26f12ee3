# AssembledFourPhaseGates

A cell library of four-phase precharge–discharge dynamic gates in the
HS-PDCMOS style (Wu, Cheng and Wang, *Analysis and Design of a New Race-Free
Four-Phase CMOS Logic*, JSSC 1993) for IHP SG13G2 at 1.2 V with `sg13_lv`
devices. Cells are double height (7.56 um: VSS / VDD / VSS rails; the SITE
and SIZEs of `lib/lef/afpg_stdcell.lef`, which `make test` compares with a
fresh build at every commit) and sit in the kit's 3.78 um `sg13g2_stdcell`
rows next to kit cells (kit DRC on each cell beside every kit cell: the
abutment gate of `tests/test_10_central_cells.py` and
`tests/test_30_deep_cells.py`).

The library holds the six second-version HS-PDCMOS NAND gates, both gate
types at stack depths 3, 6 and 9, and the conventional four-phase NAND3 of
the paper's Figs. 6-9 as the reference every HS figure is compared with:

| cell | inputs | type | phase width |
|---|---|---|---|
| `afpg_nand3_v2t1_1`, `afpg_nand3_v2t3_1` | A1..A3 | 1, 3 | 2.5 ns |
| `afpg_nand6_v2t1_1`, `afpg_nand6_v2t3_1` | A1..A6 | 1, 3 | 3.5 ns |
| `afpg_nand9_v2t1_1`, `afpg_nand9_v2t3_1` | A1..A9 | 1, 3 | 4.0 ns |
| `afpg_nand3_c4t1_1`, `afpg_nand3_c4t3_1` (conventional) | A1..A3 | 1, 3 | 2.5 ns |

The phase widths are stated values (`afpg.spec.PHASE_NS`; no code searches
for them); [reports/cells.md](reports/cells.md) lists them with each cell's
size and period.

A type-3 gate charge/evaluates in phase 3, evaluates in phase 4 and
discharges/holds in phases 1+2; a type-1 gate is the same two phases earlier.
Type-1 and type-3 gates alternate in a pipeline. Each cell states the width
of each of the four phases (0.2 ns apart) that it is characterized and
checked at; a pipeline runs at the widest of its cells. The Liberty's
tables hold at those widths, with every input at 1: the table's slew
(index_1, 20-80 %) on precharge-bar and on the conventional gate's foot
clock, 0.05 ns on the other clocks, each edge's 50 % point on its phase
boundary, delays from 50 % to 50 %; a pin's capacitance is the charge its
source gives over one 0.05 ns edge and the 50 ps after it, over VDD, with
5 fF on X and the pin switching where it does in use. Outputs drive up to
10 fF, the Liberty's `max_capacitance` (`lib/lib/`, compared with a fresh
build by `make test`); a kit `sg13g2_inv_1` input is 2.87 fF in the kit's typ
Liberty, so that is three kit inverters and a short wire. Sizes, devices and
area per input against the kit's chained `sg13g2_nand4_1`:
[reports/cells.md](reports/cells.md). The conventional cells hold X on their
logic tree and lose a held 1 when an input rises during the hold (the paper's
Fig. 8 effect; `tests/test_15_charge_sharing.py` at typ and slow): their
Liberty states the input windows they need, and
[reports/conventional.md](reports/conventional.md) says under which input
timing they work. Topology, clocking and why it is
race-free: [docs/topology.md](docs/topology.md). How the code is laid out:
[docs/architecture.md](docs/architecture.md). What is not met yet:
[UNMET.md](UNMET.md).

## Set-up on a fresh machine

The machine provides Magic 8.3, Netgen, KLayout, ngspice, OpenROAD/OpenSTA,
Yosys, OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow`), Icarus
Verilog and the IHP kit in `$PDK_ROOT` (`/opt/pdk`). `.ci/run` first runs
`.ci/setup.sh`, which installs what is missing or stops naming it: pytest,
numpy and klayout for the `python3` that runs the tests (with `pip`, or in a
virtual environment `build/ci-venv` where the distribution's Python refuses
`pip install`), numpy and klayout for the kit runners' `$PYTHON_EXE`, and
each EDA tool on `PATH` (from Debian's packages where one exists).

1. **Build and sign off the library** (main job):

       make signoff

   For each cell: schematic CDL from the topology, Magic layout (Tcl written by
   the generator, run in batch) and GDS, LEF, kit KLayout DRC on the cell and
   on an abutment array (a cell with nothing on the kit's drawing layers, or
   with fewer transistor gates than its topology has devices, is refused
   before the deck runs, by DRC, abutment and the LEF check alike; a layout
   holding every gate but little else is checked, not refused) (the cell beside itself and beside every kit cell,
   read from the kit GDS), LVS (the CDL's port order against the Verilog
   model's, then kit KLayout LVS with strict ports and Netgen, both through a
   wrapper that instantiates the cell by position: [docs/lvs.md](docs/lvs.md)),
   KLayout XOR of Activ, GatPoly and Metal1 against every kit stdcell, in each
   of the eight orientations, as the whole cell and as a part of it (one row
   of a double-height cell); it finds
   copies, not near-copies: a kit cell with one shape of those layers added
   or moved inside its box is not equal and passes, LEF against GDS (a PIN for each port of
   the cell and no other, each pin on its net's
   metal, all Metal1 and Metal2 inside the LEF's pins and obstructions), pin
   access (two on-grid Via1
   positions per signal pin in every orientation), Magic extraction with
   parasitics (refused unless it holds devices, extresist's resistors and
   capacitance on every net a device touches; a capacitance threshold that
   drops only some of a net's capacitors while each net keeps one is not
   caught), ngspice functional runs at typ and slow compared with the
   Verilog model in Icarus, Liberty characterization and an arc
   re-simulation (the table read in the units its file states:
   `time_unit`, `capacitive_load_unit`), and the Liberty audit
   (`afpg.audit.check`: a deck and measurements of its own, written apart
   from the characterization and sharing only the extracted netlist; every
   `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` at the
   four corners and the middle of the slew-by-load grid within 5 % or 2 ps,
   every pin's `rise_capacitance`, `fall_capacitance` and `capacitance`
   within 5 % or 0.1 fF, at typ and slow; the setup and hold tables are
   not audited: UNMET.md); the paper's Fig. 8 vector through the conventional and
   the HS NAND3; then every cell abutting every other cell, the cell reports
   (each equal to a fresh one and each figure held to its source apart from
   the code that writes it, `afpg.report_audit`: `reports/cells.md` to the
   cells' LEF macros and schematics and the kit LEF's SIZE lines,
   `reports/conventional.md` to the largest entry of each constraint table
   of the cells' Liberty files and to the Fig. 8 records),
   the release tree against `lib/` (and each tree's Liberty against the
   cells' own characterized views, their arc checks' simulated delays and
   their audits' figures, so a fault in the release code that writes both
   trees alike, or in the Liberty writer that writes the views, is refused; and
   each tree's Verilog against its own typ Liberty apart from the model
   writer: every model run in Icarus, X's rise and fall after their clock
   edges within 0.5 ps of the tables' middle entries, each conventional
   model's windows tried 2 ps inside and outside each constraint table's
   largest figure, and the `$setuphold` lines read against the tables, not
   simulated, as Icarus takes no timing checks), the
   routed pipeline block
   (OpenROAD-flow-scripts, the four-phase discipline check, kit DRC and LVS
   on the flow's GDS, OpenSTA at typ and slow) and the damaged copies (one
   fixed list on every cell, `tests/damage/`). Everything lands in
   `build/<cell>/`, `build/abutment/` and `build/block/`; the release tree is
   `lib/`. `make report` and `make release` refresh the committed
   `reports/cells.md`, `reports/conventional.md` and `lib/`. The tests that
   hold each step: the per-cell gates in `tests/test_10_central_cells.py`
   and `tests/test_30_deep_cells.py`, each check's own boundary cases in
   `tests/test_02_checks.py` (the Verilog timing check's in
   `tests/test_05_verilog_timing.py`, the Liberty audit's in
   `tests/test_05_audit_verdict.py`, the reports' audit in
   `tests/test_07_report_audit.py`; each Liberty entry type damaged in both
   release trees in `tests/test_42_audit.py`), the Fig. 8 vector in
   `tests/test_15_charge_sharing.py`, the block in `tests/test_20_block.py`,
   the library abutment, reports and release tree in
   `tests/test_30_deep_cells.py`, the damaged copies in
   `tests/test_50_damage.py`.

2. **Run the tests** (what CI runs, `bash .ci/run`):

       make test

   pytest over `tests/`, ordered by level so the first failure points at the
   lowest broken layer: kit present (`nokit` otherwise), description and the
   checks' own boundary cases (the LEF holding all metal, the CDL port order, Netgen's verdict on its reports, the block spec against its SDC, flow config
   and Liberty headers; the four-phase discipline check; every stage run
   before its inputs exist), the central cells (the HS and the conventional
   NAND3s, both types) through every per-cell gate, the functional and arc
   benches with one corner wrong, then each gate on
   missing or garbled input (each case must fail naming what is missing:
   [docs/architecture.md](docs/architecture.md)), the Fig. 8 charge-sharing
   bench, the routed block, the deeper cells, the library abutment,
   report and release, then the damaged copies of every cell; last, the
   cases the issues name (`../shared/cases/c-*/`, run by
   `tests/issue_cases.py`: one that fails is a miss only where
   [UNMET.md](UNMET.md) lists it, otherwise the run fails). Each test asks
   Make for the gate's rule, so it builds what it needs and rebuilds only
   what changed.

## Release tree

`lib/` drops into a kit-style `libs.ref/afpg_stdcell/`:
`lef/afpg_stdcell.lef` (SITE `afpg_DoubleSite` and the macros),
`lib/afpg_stdcell_{typ_1p20V_25C,slow_1p08V_125C}.lib`, `verilog/afpg_stdcell.v`,
`cdl/afpg_stdcell.cdl`, and `gds/afpg_stdcell.gds`, which is built (`make
release`, `make signoff`) and never committed.

## Use in OpenROAD-flow-scripts

The flow as installed (`$FLOW_HOME`, platform `ihp-sg13g2`) takes the library
as additional inputs; nothing of the flow is edited. With `AFPG_LIB` a release
tree (`lib/` after `make release`, or `build/release/`; both carry
`gds/afpg_stdcell.gds`, built and never committed), a design config needs:

    export PLATFORM             = ihp-sg13g2
    export ADDITIONAL_LEFS      = $(AFPG_LIB)/lef/afpg_stdcell.lef
    export ADDITIONAL_TYP_LIBS  = $(AFPG_LIB)/lib/afpg_stdcell_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS = $(AFPG_LIB)/lib/afpg_stdcell_slow_1p08V_125C.lib
    export ADDITIONAL_GDS       = $(AFPG_LIB)/gds/afpg_stdcell.gds
    export ADDITIONAL_SITES     = afpg_DoubleSite
    export CDL_FILE  = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(AFPG_LIB)/cdl/afpg_stdcell.cdl
    export CORE_AREA = 20.16 18.9 80.64 79.38
    export DIE_AREA  = 0 0 100.8 98.28
    export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

and runs as `make -C $FLOW_HOME DESIGN_CONFIG=<config.mk> WORK_HOME=<run folder>
finish <run folder>/results/ihp-sg13g2/<design>/base/6_final.cdl`. Why each:

- `ADDITIONAL_TYP_LIBS` / `ADDITIONAL_SLOW_LIBS`, not `ADDITIONAL_LIBS`: the
  platform's `config.mk` builds its Liberty lists (`TYP_LIB_FILES`,
  `SLOW_LIB_FILES`) from these. A run with `ADDITIONAL_LIBS` alone is not
  part of the tests.
- `ADDITIONAL_SITES`: the floorplan adds `afpg_DoubleSite` rows on every second
  `CoreSite` row from the core bottom, so each double row is VSS / VDD / VSS.
  The core height must be a whole number of double rows (7.56 um). The
  routed block places, routes and passes kit DRC and LVS this way
  (`tests/test_20_block.py`).
- `CORE_AREA` / `DIE_AREA`: the platform's power grid puts a TopMetal ring
  round the core and TopMetal straps across it. In the routed block (`make
  block` at commit b941423; the TopMetal RING and STRIPE shapes of
  `build/block/orfs/results/ihp-sg13g2/afpg_pipe/base/6_final.def`) the
  ring reaches 16.5 um outside the core on every side, and the two straps
  each way sit with their centres 13.6 um and 51.4 um from the core's
  lower-left corner (2.2 um wide); the block's 60.48 um square core and its
  18.9-20.16 um margins hold both. No smaller core, and no default
  utilization-based core, was run.
- `FILL_CELLS` lists fill cells only, without the platform's decap cells (left
  out for rule M1.b; a block with them is not run in the tests).
- The SDC spells its period `set clk_period <ns>`: the flow takes the period
  for synthesis from the SDC text with a pattern (`set clk_period` or a number
  after `-period`, in its `scripts/variables.mk`); a period through another
  Tcl variable is not run in the tests. Four phases are four `create_clock`s
  on one period
  ([tests/cases/block/afpg_pipe.sdc](tests/cases/block/afpg_pipe.sdc)).

Sign-off outside the flow, and why (what the flow's own steps do is read from
its scripts and the platform's `config.mk`; they are not run in the tests):
the flow's `make drc` runs the platform's minimal deck with density rules, so
the block is checked with the kit's `run_drc.py --no_density`; the flow's
`make lvs` checks nothing as installed (the platform leaves
`KLAYOUT_LVS_FILE` unset, and its `lvs/sg13g2.lvs` reads `$input` /
`$schematic`, not the `in_gds` / `cdl_file` the flow passes), so the kit's
`run_lvs.py` (strict ports) compares `6_final.gds` (texts below the top
removed: the deck extracts flat) with OpenROAD's `6_final.cdl` plus the kit
and library CDL. Timing: the flow times one corner (typ) and counts no
untimed arc, so OpenSTA runs again on `6_final.v` and `6_final.spef` with the
block's SDC at typ and slow, and every Liberty arc of every dynamic cell must
have a path. The block's DRC, LVS and STA, the slack gate on both sides of
its limit and an untimed arc failing are in `tests/test_20_block.py`. A
four-phase pipeline needs one more check that single-cycle STA cannot make
(a precharge edge is not data):

    python3 -m afpg.phasecheck 6_final.v --spec spec.toml

traces every data input of a type-t cell back through static kit cells and
refuses any source that changes while the cell evaluates (anything but a
type-(t+2 mod 4) output or an input declared with such phases), and every
clock pin not fed, through buffers only, by the clock port of its role. It
names each violating path by instance and pin and exits 1
(`tests/test_04_phasecheck.py` on cases with one mistake each and their legal
twins; `tests/test_20_block.py` on the flow's netlists, clocks swapped in
one). The block's spec
([tests/cases/block/spec.toml](tests/cases/block/spec.toml)) declares the
ports' phases and every timing value; `tests/test_03_block_spec.py` holds the
SDC, the config and the Liberty headers to it. `make block` runs all of this
on the library's test block (`tests/cases/block/`).

## Using the cells in a block

Clock pins are
named after the paper's phases: a type-3 gate takes `PH3N` (φ̄3), `PH12`
(φ12) and `PH34` (φ34), a type-1 gate `PH1N` (φ̄1), `PH34` and `PH12`; the
conventional cells take `PH3N` and `PH4` (φ4), or `PH1N` and `PH2` (φ2). Feed
each type-t gate only from type-(t+2 mod 4) gates (through kit inverters
where the sense needs it) or from inputs timed as such; a conventional cell
takes such a gate on A1 only, and on A2..An inputs that change only in its
precharge phase (reports/conventional.md); `afpg.phasecheck` checks all of
this (`tests/test_04_phasecheck.py`: a case for each rule, the conventional
cell's A1 and A2 among them). See `tests/cases/block/` for a complete
example: a three-rank pipeline of every cell with its four-phase SDC, flow
config and spec.
