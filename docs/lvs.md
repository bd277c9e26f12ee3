# LVS: what the stage compares, and where its limits come from

`python3 -m afpg.signoff.lvs <cell> [--gds GDS [--ext EXT.spice]] [--cdl CDL]`
checks one layout against one schematic (by default the CDL written from
`afpg.topology`; `--cdl` takes any other, a user's own or a damaged copy,
through exactly the same stage). It gives three verdicts and fails on any:

| verdict | what | reads |
|---|---|---|
| `ports` | the CDL's `.SUBCKT` line equals the Verilog model's port list (`afpg.verilog.module_ports`), then `VDD VSS` | the CDL text |
| `klayout` | the kit's KLayout deck (`run_lvs.py`, flat, strict ports) on the positional wrapper | the deck log's pass line and the `.lvsdb` cross-reference |
| `netgen` | Netgen with the kit setup on the wrapper of the Magic extraction | the last `Final result:`, every `Netlists ...` summary line, no property errors |

## Port order: the positional wrapper

Both runners pair top-level pins by name and never read the order of the
`.SUBCKT` line; a CDL with `A1` and `A2` exchanged there (body unchanged)
passes both when the cell itself is the top. Every netlist that instantiates
the cell by position follows that line, so a swap there breaks each user
while LVS stays green. The stage therefore compares a wrapper,
`<cell>_ports`, whose one instance is the cell:

- schematic side: `X0 <Verilog port order> VDD VSS <cell>`, so the wrapper's
  net `A1` reaches whatever the CDL puts first;
- layout side (a GDS copy with a new top cell over the cell, and for Netgen
  the extracted subcircuit instantiated by its own pin names): `A1` is the
  net the layout labels `A1`.

A swapped `.SUBCKT` line crosses two nets: KLayout reports the pins paired
crosswise (`pin A1 <-> A2`), Netgen `Top level cell failed pin matching`.
The text comparison of the `.SUBCKT` line with the Verilog order is the
cheaper second line and names the ports that moved.

## W and L tolerances

| runner | tolerance on MOS W and L | where it comes from | seen here on W 740 nm, L 130 nm |
|---|---|---|---|
| KLayout | relative 1e-6 | the kit deck (`libs.tech/klayout/tech/lvs/`) sets no MOS tolerance, so the netlist comparer's built-in relative tolerance applies | W 740.0007 nm matches, 740.0008 nm does not; L 130.0001 nm matches, 130.0002 nm does not |
| Netgen | 1 % relative to the mean of the two values | the kit setup `libs.tech/netgen/ihp-sg13g2_setup.tcl`: `property ... tolerance {w 0.01} {l 0.01}` for `sg13_lv_nmos` / `sg13_lv_pmos` | W 747.43 nm passes, 747.44 nm fails; 732.64 passes, 732.63 fails; L 131.30 passes, 131.31 fails; 128.71 passes, 128.70 fails |

The Netgen row fits `|a - b| <= 0.01 (a + b) / 2`: the limits for W 740 nm
are 747.437 nm and 732.637 nm. The figures were read from runs of the whole
stage (both runners) at commit b941423 on `afpg_nand3_v2t3_1`, device `MT1`
resized in a copy of its CDL, one run per value in the table, e.g.:

    sed 's/^\(MT1 .* \)w=740.00n/\1w=740.0008n/' \
        build/afpg_nand3_v2t3_1/afpg_nand3_v2t3_1.cdl > mt1.cdl
    python3 -m afpg.signoff.lvs afpg_nand3_v2t3_1 --cdl mt1.cdl --run-dir mt1

(`l=130.00n` replaced likewise for L). Each value gave the verdicts the table
states: `[lvs:klayout]` for the KLayout row, `[lvs:netgen]` for the Netgen
row (KLayout fails every Netgen-row value, being past 1e-6).

The damage suite (`python3 -m tests.damage <cell>`, every cell;
`tests/test_50_damage.py`) holds the
stage to both limits on four NMOS devices, W up on the first, W down on the
second, L up on the third, L down on the fourth: each alone 0.98 of the way
to the runner's limit (must pass); all four at once at 0.98 (must pass); and
each in turn 1.02 of the way, the other three at 0.98 (must fail, naming that
device). KLayout goes through the whole stage, Netgen alone (past 1e-6
KLayout fails anyway). In the combined stage the KLayout limit decides;
Netgen's 1 % is kept because Netgen compares the second, independent
extraction (Magic's).

One case is a known miss (UNMET.md row 9): with all four devices just inside
KLayout's limit at once, the deck reports a match but its `.lvsdb`
cross-reference gives one net between two of them the status `Mismatch`, and
the stage, which reads the cross-reference too (the pin-swap catch lives
there), fails.

## What the stage does not see

- Magic's extraction can drop a misplaced contact without a trace in its
  `.ext` (the kit notes "IHP SG13G2 on these machines: what was seen to work,
  and the traps", section "KLayout LVS (kit deck)"; no test here reproduces
  it); KLayout reads the GDS directly. The damage suite's `contact_removed`
  case is caught by both runners (`tests/test_50_damage.py`).
- Neither runner checks the LEF; `afpg.signoff.lefcheck` holds the LEF to the
  GDS (every pin on its net's metal, all Metal1 and Metal2 inside the LEF's
  pins and obstructions).
