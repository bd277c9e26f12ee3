# AssembledFourPhaseGates

A cell library of four-phase precharge–discharge dynamic gates in the
HS-PDCMOS style (Wu, Cheng and Wang, *Analysis and Design of a New Race-Free
Four-Phase CMOS Logic*, JSSC 1993) for IHP SG13G2 at 1.2 V with `sg13_lv`
devices. Cells are double height (7.56 um: VSS / VDD / VSS rails) and sit in
the kit's 3.78 um `sg13g2_stdcell` rows next to kit cells.

Today the library holds one cell, `afpg_nand3_v2t3_1`: a second-version
HS-PDCMOS NAND3, gate type 3 (charge/evaluate in phase 3, evaluate in phase 4,
discharge/hold in phases 1+2). Its topology and why it is race-free:
[docs/topology.md](docs/topology.md). How the code is laid out:
[docs/architecture.md](docs/architecture.md). What is not met yet:
[UNMET.md](UNMET.md).

## Set-up on a fresh machine

The machine provides Magic 8.3, Netgen, KLayout, ngspice, OpenROAD/OpenSTA,
Icarus Verilog and the IHP kit in `$PDK_ROOT` (`/opt/pdk`). The only extra is
pytest (`python3 -m pip install pytest`, done by `.ci/run` when missing).

1. **Build and sign off the library** (main job):

       make signoff

   For each cell: schematic CDL from the topology, Magic layout (Tcl written by
   the generator, run in batch) and GDS, LEF, kit KLayout DRC on the cell and
   on an abutment array, kit KLayout LVS, KLayout XOR against every kit cell,
   Magic extraction with parasitics, ngspice functional runs at typ and slow
   compared with the Verilog model in Icarus, Liberty characterization and an
   arc re-simulation; then the routed pipeline block (OpenROAD, kit DRC and
   LVS on the merged GDS); then the release views in `lib/`. Everything lands
   in `build/<cell>/` and `build/block/`; the release tree is `lib/`.

2. **Run the tests** (what CI runs, `bash .ci/run`):

       make test

   pytest over `tests/`, ordered by level so the first failure points at the
   lowest broken layer: kit present (`nokit` otherwise), description, cell
   DRC/LVS/views, extracted simulation and Liberty, release consistency, the
   routed block, damaged copies. Each test asks Make for the gate's rule, so it
   builds what it needs and rebuilds only what changed.

## Release tree

`lib/` drops into a kit-style `libs.ref/afpg_stdcell/`:
`lef/afpg_stdcell.lef` (SITE `afpg_DoubleSite` and the macros),
`lib/afpg_stdcell_typ_1p20V_25C.lib`, `verilog/afpg_stdcell.v`,
`cdl/afpg_stdcell.cdl`. GDS is built (`make signoff`), never committed.

## Using the cells in a block

Read the LEF after the kit's, then
`initialize_floorplan -site CoreSite -additional_sites afpg_DoubleSite ...`
with a core height that is a whole number of double rows. Clock pins are
named after the paper's phases: a type-3 gate takes `PH3N` (φ̄3), `PH12`
(φ12) and `PH34` (φ34). See `afpg/block/` for a complete example.
