# How the project is laid out

One Python module per stage, the cell description as data, outputs per cell in
`build/<cell>/`, committed views in a release tree `lib/`.

| stage | module | writes (under `build/<cell>/`) |
|---|---|---|
| description | `afpg/spec.py` (CellSpec, LIBRARY) | – |
| topology | `afpg/topology.py` | – |
| schematic | `afpg/cdl.py` | `<cell>.cdl` (M-cards, kit style) |
| layout | `afpg/layout.py` (geometry as data) + `afpg/magic_tcl.py` (writer) | `layout/<cell>.tcl`, `<cell>.mag`, `<cell>.gds` |
| extraction | `afpg/extract.py` (Magic) | `ext/<cell>.lvs.spice`, `ext/<cell>.pex.spice` |
| views | `afpg/lef.py`, `afpg/liberty.py`, `afpg/verilog.py` | `<cell>.lef`, `<cell>__<corner>.lib`, `<cell>.v` |
| characterization | `afpg/charz/` (ngspice benches) | `char/<corner>/...` |
| sign-off | `afpg/signoff/` (drc, lvs, xor, lefcheck) | `drc/`, `lvs/`, `xor/` |
| block | `afpg/block/` (OpenROAD pipeline block) | `build/block/` |

Every stage module runs as `python3 -m afpg.<module> <cell> [...]` and is driven
by the Makefile; stage outputs depend only on their inputs (deterministic, no
timestamps in files), so Make rebuilds only what changed.

Release tree (drops into a kit-style `libs.ref/afpg_stdcell/`):
`lib/lef/afpg_stdcell.lef`, `lib/lib/afpg_stdcell_<corner>.lib`,
`lib/verilog/afpg_stdcell.v`, `lib/cdl/afpg_stdcell.cdl`. GDS is built, never committed.

Tests in `tests/` are ordered by level (OpenRAM style): `test_0*` description and
views without tools, `test_1*` cell layout sign-off, `test_2*` extracted
simulation, characterization and release consistency, `test_3*` block,
`test_5*` damaged copies. Inputs the project writes live in `tests/cases/`,
files from elsewhere in `tests/fixtures/`.

Conventions for runs: one run folder per worker, `ngspice` with one thread
(`set num_threads=1` in the `.spiceinit` beside the deck), `PDK=ihp-sg13g2` in the
environment of every ngspice run, fixed seeds, limits by count never by seconds.
A missing kit is reported as `nokit` and fails (`afpg.tech.kit_missing()`).
