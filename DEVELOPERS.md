# AssembledFourPhaseGates: developers' guide

A cell library of four-phase precharge-discharge dynamic gates (HS-PDCMOS: Wu, Cheng
and Wang, "Analysis and Design of a New Race-Free Four-Phase CMOS Logic", IEEE JSSC
1993) for IHP SG13G2, 1.2 V, `sg13_lv` devices. A cell counts only when
it is clean in the kit's DRC and LVS, works after extraction, abuts, and routes in a
real block. Area, delay and power are compared with the kit's own cells.

## Product
- Python generator (stack depth, function NAND / AND-OR, gate type 1 / 3, version
  1, 2, 3 and the conventional four-phase reference) writing Magic Tcl, run by
  Magic 8.3 in batch. The logic tree is separate from the evaluation path.
- Double-height cells (7.56 um) in the 3.78 um sg13g2_stdcell rows, own SITE,
  VSS on both outer rails, VDD in the middle; placed with `-additional_sites`.
- Views: GDS (built, never committed), CDL from the topology, LEF, Liberty (typ
  1.2 V 25 C, slow 1.08 V 125 C), Verilog whose delays come from the Liberty.
- Sign-off: kit KLayout DRC `--no_density` (cell and abutment array), LVS, ngspice on
  Magic-extracted netlists against the Verilog model, OpenSTA, a routed OpenROAD
  block passing DRC and LVS, committed LEF/Liberty equal to a fresh run, XOR against
  kit cells, damaged copies caught.

## Rules
- Own layout only; no kit cell copied or renamed. Kit stdcells may be instantiated in blocks.
- Never commit GDS, waveforms or extraction output; force-add fixtures named
  `.spef/.def/.log`. Project-written test inputs in `tests/cases/`, others in `tests/fixtures/`.
- Never waive a rule or loosen a check. `UNMET.md` is the one list of figures not
  yet met; CI prints it; no release while it holds a row.
- A run without the kit reports `nokit` and fails.
- One run folder per worker, one thread per ngspice run, fixed seeds, limits by count.
- No `-march=native`.
- Registries: ask only for packages the project imports; what was refused is not
  asked for again by another name, route or site.

## Work
One task at a time, to the end; `.ci/run` green on a clean clone (with `../shared`
beside it) before stopping; a closing note with what was measured. CI order: central
cells, routed block, sequential cells, the rest; under 60 min on 2 cores.
