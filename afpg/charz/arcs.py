"""Clock-to-output arcs: X falls on the rising edge of the evaluation clock
(precharge-bar for HS-PDCMOS, the foot's clock for the conventional gate;
evaluation with all inputs 1) and rises on the falling edge of precharge-bar
(precharge). cell_* at 50 % of VDD, transitions 20-80 %, for every
(clock slew, load) of the grid; all grid points in one deck, clocked at the
phase widths the cell states (grid.phases)."""

from .. import tech
from ..topology import clocks
from . import bench
from .grid import SLEWS, LOADS, phases
from .stimulus import clock_events, edges, eval_clock, pwl

# ns. The fastest edges are about 24 ps (20-80 %, the conventional NAND3 at the
# smallest slew and load): 20 ps steps put its rise_transition 2.1 ps (9 %) and
# its fall_transition 2.1 ps above a run at 0.002 ns; 5 ps steps put them within 0.2 ps
# (afpg.audit found it).
MAXSTEP = 0.005


def arc_pins(spec) -> set:
    """The related pins of the clock-to-X arcs: their slew is the table index."""
    return {clocks(spec)["pre_n"], eval_clock(spec)}


def clock_nets(rigs, spec, vdd, cycles, arc_slew, fp) -> dict:
    nets = {}
    for pin, (init, ev) in clock_events(fp, spec, cycles).items():
        slew = arc_slew if pin in arc_pins(spec) else fp.slew
        nets[pin] = rigs.source(pwl(init, ev, vdd, slew), pin.lower())
    return nets


def transition(w, node, vdd, rising, after, before):
    lo, hi = 0.2 * vdd, 0.8 * vdd
    if rising:
        return bench.crossing(w, node, hi, True, after, before) - \
            bench.crossing(w, node, lo, True, after, before)
    return bench.crossing(w, node, lo, False, after, before) - \
        bench.crossing(w, node, hi, False, after, before)


def delay_tables(cell, top, spec, corner, netlist_text, ports, run_root) -> dict:
    """{'cell_fall','fall_transition','cell_rise','rise_transition'}: 3x3
    lists [slew][load] in ns."""
    vdd = tech.CORNERS[corner][1]
    fp = phases(spec)
    rigs = bench.Rigs(top)
    ones = {a: "VDD" for a in top.inputs}
    for i, s in enumerate(SLEWS):
        ck = clock_nets(rigs, spec, vdd, 2, s, fp)
        for j, c in enumerate(LOADS):
            rigs.add(f"d{i}{j}", ck | ones, ports,
                     load=f"CL{{name}} {{x}} 0 {c:g}p")
    t_fall_ck, t_rise_ck = edges(spec, fp)
    deck = bench.Deck(f"{cell} clock-to-X arcs {corner}", corner, netlist_text,
                      rigs.lines, tstop=t_rise_ck + fp.width + fp.gap,
                      save=[f"X_d{i}{j}" for i in range(3) for j in range(3)], maxstep=MAXSTEP)
    w = bench.run(deck, run_root / "arcs")
    out = {k: [[0.0] * 3 for _ in range(3)] for k in
           ("cell_fall", "fall_transition", "cell_rise", "rise_transition")}
    mid = vdd / 2
    for i in range(3):
        for j in range(3):
            x = f"x_d{i}{j}"
            end = t_rise_ck + fp.width
            out["cell_rise"][i][j] = bench.crossing(w, x, mid, True, t_fall_ck - 1, t_rise_ck) - t_fall_ck
            out["rise_transition"][i][j] = transition(w, x, vdd, True, t_fall_ck - 1, t_rise_ck)
            out["cell_fall"][i][j] = bench.crossing(w, x, mid, False, t_rise_ck - 1, end) - t_rise_ck
            out["fall_transition"][i][j] = transition(w, x, vdd, False, t_rise_ck - 1, end)
    bad = [k for k, t in out.items() for row in t for v in row if v != v]
    if bad:
        raise bench.SimError(f"arc bench: X did not switch ({sorted(set(bad))}); see {run_root/'arcs'}")
    return out
