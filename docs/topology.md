# Topology of the HS-PDCMOS second-version NAND (types 1 and 3)

Derived from Wu, Cheng and Wang, "Analysis and Design of a New Race-Free
Four-Phase CMOS Logic" (IEEE Journal of Solid-State Circuits, 1993), Sections
II-A/B/C (Figs. 1-3), and written down device by device as `afpg/topology.py`
builds it. The text of the paper the project works from holds the figures'
captions but not their drawings, so each choice below is argued from the
paper's prose.

## Clocks
Four non-overlapping phases T1..T4 repeat. A gate takes three clock signals:

| pin | paper | high during | type 3 role |
|---|---|---|---|
| `PH3N` | φ̄3 | T1, T2, T4 (low in T3) | precharge-bar of both units; foot of the driver |
| `PH12` | φ12 | T1, T2 | discharge of the function node |
| `PH34` | φ34 | T3, T4 | hold switch of the evaluation path |

Type 3 phases: charge/evaluate in T3, evaluation in T4, discharge/hold in T1+T2.

A type-1 gate is the same circuit two phases earlier: the same devices take
`PH1N`, `PH34`, `PH12` in the roles that `PH3N`, `PH12`, `PH34` have in type 3.

| pin | paper | high during | type 1 role |
|---|---|---|---|
| `PH1N` | φ̄1 | T2, T3, T4 (low in T1) | precharge-bar of both units; foot of the driver |
| `PH34` | φ34 | T3, T4 | discharge of the function node |
| `PH12` | φ12 | T1, T2 | hold switch of the evaluation path |

Type 1 phases: charge/evaluate in T1, evaluation in T2, discharge/hold in T3+T4.

| phase | type 1 | type 3 |
|---|---|---|
| T1 | charge/evaluate: X precharged, fb charged through the tree | hold: X valid, fb discharged |
| T2 | evaluation: X falls iff fb is high | hold: X valid, fb discharged |
| T3 | hold: X valid, fb discharged | charge/evaluate |
| T4 | hold: X valid, fb discharged | evaluation |

Every cell states one phase width (`afpg.spec.PHASE_NS`, stated values that
no code searches for, listed in [reports/cells.md](../reports/cells.md);
phases 0.2 ns apart); its functional runs and its characterization use exactly that
width (`afpg.charz.grid.phases`). A pipeline runs at the widest phase any of
its cells states (the block's SDC is held to it by
`tests/test_03_block_spec.py`).

## Devices (depth n = 3)

| device | type | d / g / s | paper | why |
|---|---|---|---|---|
| MPF | pmos | fa / PH3N / VDD | Pp1 | function-unit precharge: charges the tree top `fa` only in T3 |
| MT1..MTn | nmos | series fa → fb, gate A1..An (A1 next to fb) | tree N3 | the logic: in T3 it passes charge to `fb` iff all inputs are 1 |
| MND | nmos | fb / PH12 / VSS | discharge | empties `fb` (and through on inputs the tree) in T1+T2 |
| MPX | pmos | X / PH3N / VDD | Pp2 | driver precharge: X to VDD in T3, separate from the tree, so the load never sits on the tree |
| ME1 | nmos | X / fb / e1 | Ne1 | evaluation: the only device the function node drives |
| ME2 | nmos | e1 / PH34 / e2 | Ne2 | hold: off in T1+T2 so X is isolated while fb is being discharged and while the preceding type-1 gate precharges its output (inputs rise in T1: the race the paper removes) |
| ME3 | nmos | e2 / PH3N / VSS | Ne3 | foot: off in T3 so precharging X draws no DC current through a half-on ME1; the third version removes it and accepts that current for speed |

The evaluation path proper is the two devices ME1 + ME2 that the paper names
Ne1/Ne2; ME3 is the second version's clocked foot.

## Why it is race-free
- Inputs come from type-1 gates, which evaluate in T2 and hold through T3, T4:
  the tree sees stable inputs for the whole time `fb` is charged (T3) and
  consumed (T4).
- In T4, MPF and MPX are off and ME2, ME3 are on: X discharges iff `fb` is high,
  i.e. X = NAND(A). Nothing the inputs do can reach X, which is tied only to
  `fb` through a gate.
- In T1 the preceding gate precharges its output, so the inputs rise; at the
  same time MND empties `fb`. Any charge the tree pushes onto `fb` then cannot
  reach X, since ME2 (PH34) is off through T1 and T2: X holds its value.
  This is why clock skew between the preceding gate's precharge and this
  gate's evaluation does not corrupt the output.
- The evaluation stack is short and fixed (ME1..ME3) whatever the depth of the
  tree; only the charge time of `fb` grows with depth (argued: the charge
  time t_ce is not measured yet, UNMET.md).

What of this is run: the Fig. 8 vector (`tests/test_15_charge_sharing.py`)
has the type-1 drivers of an HS type-3 NAND3 precharge while it holds X, and
the held X stays above 0.9 VDD at typ and slow; the functional runs check
each cell alone at its stated phases (`tests/test_10_central_cells.py`,
`tests/test_30_deep_cells.py`). Clock skew between the phases is not run (no
skewed-phase bench yet, UNMET.md).

## Why type 1 and type 3 alternate without a race
A type-t gate reads its inputs in its charge/evaluate and evaluation phases
and holds its output in the two phases after them; its precharge disturbs its
output only in its own charge/evaluate phase.
- Type 3 fed by type 1: a type-1 output is valid (held) in T3+T4, exactly the
  phases in which the type-3 tree charges fb (T3) and fb drives the
  evaluation (T4). The type-1 gate precharges in T1, when the type-3 gate's
  hold switch (PH34) is off and its fb is being discharged by PH12: the rising
  inputs reach no output.
- Type 1 fed by type 3: a type-3 output is valid in T1+T2, exactly when the
  type-1 tree charges fb (T1) and evaluates (T2). The type-3 gate precharges
  in T3, when the type-1 gate's hold switch (PH12) is off and its fb is being
  discharged by PH34.
- Two gates of the same type in a row do not work: the first precharges its
  output in the very phase in which the second charges its tree from it.
  Kit inverters between ranks (as in the paper's Fig. 5) only change the
  sense; they do not change which phases a value is valid in.

Of these, only type 3 fed by type 1 is simulated (the Fig. 8 vector above).
Type 1 fed by type 3 and two gates of the same type in a row are argued, not
simulated; `afpg.phasecheck` refuses a same-type pair, inverters between or
not (`tests/test_04_phasecheck.py`), and the routed block's pipeline is
checked by STA and `afpg.phasecheck` (`tests/test_20_block.py`), not
simulated.

## Output timing
Type 3: X is valid from the end of T4 through T1 and T2 (the hold window); it
is precharged high in T3. Data inputs must be stable from the start of T3
(setup against the rising edge of `PH3N`, which ends charge/evaluate) until the
end of T4. Type 1: the same, two phases earlier (valid T3+T4, precharged in
T1, inputs stable T1+T2).

# The conventional four-phase NAND (reference, `c4`)

Every claim of the paper is made against the conventional four-phase dynamic
gate of its Figs. 6, 7 and 9 (Section IV, which takes it from Myers and Ivey,
"A Design Style for VLSI CMOS", IEEE Journal of Solid-State Circuits, 1985).
The library builds it as `afpg_nand3_c4t3_1` and `afpg_nand3_c4t1_1`, in the
HS cells' layout style and device sizes, so that every comparison is like for
like. As above, the figures' drawings are not in the paper's text; the
topology below is argued from the paper's prose.

## Devices (type 3; depth n = 3)

| device | type | d / g / s | paper | clock and why |
|---|---|---|---|---|
| MP | pmos 1.12 | X / PH3N / VDD | P_p | precharges X, and through the tree every internal node an on input joins to X, in T3 only ("the PMOS transistor P_p has to precharge the output node X and those internal nodes connected to the output node", Fig. 7); sized as the HS driver's Pp2, since it too drives the output load |
| MT3..MT1 | nmos 0.74 | series X → f, gate A3..A1 (A1 next to f) | logic tree | hangs on X itself: the paper's Fig. 9 removes the internal nodes' charge "through the very long signal path to ground" |
| MF | nmos 0.74 | f / PH4 / VSS | N_h | the clocked foot: "in the evaluation phase, P_p is turned off while N_h is on". PH4 is high in T4 only |

A type-1 gate is the same circuit with `PH1N` and `PH2` (precharge in T1,
evaluation in T2, hold in T3 + T4). New pins are named after the paper's
single-phase clocks: `PH2` (φ2) and `PH4` (φ4).

No device pair conducts VDD to VSS in any phase: MP conducts only in T3 and MF
only in T4, and the phases never overlap (gaps of 0.2 ns), as the paper's
Table I designs, which burn no DC power (`tests/test_01_spec.py`,
`test_no_dc_path_in_any_phase`, on the topology of every cell). The foot
cannot take a longer clock (argued, not run): on in T3 (PH34) it would fight
the precharge whenever the inputs are all 1; on in T1 or T2 it would
discharge the held X as soon as the inputs rise.

| phase | type 3 | X |
|---|---|---|
| T3 | precharge: MP on, MF off; X and the nodes joined to it charge | high |
| T4 | evaluation: MP off, MF on; X falls iff every input is 1 | valid |
| T1, T2 | hold: MP and MF off, X floats on the tree | valid, if the inputs let it |

## Why it loses a held 1 (the paper's Fig. 8 effect)
X is isolated only by the off foot, not from the tree. Suppose X evaluated
high in T4 with A3 low and A1 = A2 = 1: the foot emptied f, t1 and t2. In the
next T1 the type-1 gate driving A3 precharges its output, so A3 rises while X
is held, and X shares its charge with t2, t1 and f. Run on the extracted
cells (`reports/conventional.md`; `tests/test_15_charge_sharing.py`,
`test_conventional_loses_held_x_hs_keeps_it`, at typ and slow), a held 1
drops below 0.9 VDD; the HS-PDCMOS gate, whose X sits behind its hold switch
ME2, keeps it. The paper's Fig. 8 shows the same redistribution within one
evaluation, when internal nodes the precharge did not reach join X: a rise
late in the precharge would do that here (argued; no bench isolates it, and
the Liberty's setup figures for rising inputs bound how late an input may
rise).

So the conventional cell works only under the input timing its Liberty states:
- every input settles before the foot's clock rises, by its setup figure,
  which for rising inputs includes the time the precharge needs to reach the
  nodes the input joins to X;
- no input falls early in the evaluation (hold after the foot's clock rises);
- an input whose hold figure spans the hold window (A2..An: nodes below them
  the foot emptied) must not rise while X is held, that is from the end of the
  evaluation until the next precharge; only A1, with just the foot node below
  it, may. Its inputs may therefore change only in its own precharge phase,
  except A1.

In a conventional pipeline the type-1 driver of a type-3 gate precharges in
T1, inside the type-3 gate's hold: the Liberty, which states these windows,
makes STA report that as a hold violation on A2..An and not on A1
(`tests/test_15_charge_sharing.py`, `test_sta_sees_the_conventional_window`).
The routed block (`tests/cases/block/`) feeds each conventional gate from a
gate of the other type on A1 only, and A2, A3 from inputs timed to change in
its precharge phase (`afpg.phasecheck` passes it, `tests/test_20_block.py`).
The conventional functional bench and Verilog model follow these windows: the
bench changes inputs in the middle of the precharge phase
(`afpg.charz.stimulus`), and the model makes X unknown when an input changes
inside a window (`afpg/verilog.py`; `tests/test_15_charge_sharing.py`,
`test_verilog_model_follows_the_hold_window`).
