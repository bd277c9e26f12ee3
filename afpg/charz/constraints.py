"""Setup and hold of the data inputs, by bisection with a fixed number of
steps (all table points and pins advance together, one deck per step).

The function node fb is dynamic: it charges through the tree while the
precharge-bar clock is low and keeps its charge afterwards. Hence four checks,
each with its own pass criterion (x = the searched time offset, ns):

setup_rise  setup_rising  rise_constraint: an input rises x before the clock
            rises (end of precharge); pass if X falls no more than PUSHOUT later
            than with the input settled long before.
hold_rise   hold_falling  rise_constraint, related to the hold clock (PH34 for
            type 3): an input (NAND: X must stay high) rises x after the hold
            clock falls; pass if X stays above GLITCH * VDD until the next
            precharge. Against the end of evaluation, because a late rise of
            an input near fb shares the precharged tree top onto fb and
            discharges X for as long as the hold switch conducts: measured
            against the clock rise this figure would equal the evaluation phase
            width. Searched from -0.5 ns, i.e. a negative hold is reported as
            at most 0.5 ns (conservative, independent of the phase width).
hold_fall   hold_rising   fall_constraint: an input (all were 1) falls x after
            the clock rises; pass if X falls no more than PUSHOUT later.
setup_fall  setup_falling fall_constraint: an input (all were 1) falls x before
            the clock falls (start of precharge); pass if X stays above
            GLITCH * VDD until the next precharge. Against the falling edge,
            because fb starts charging there: this check does not depend on
            the width of the precharge phase.

The conventional gate (version c4) has no hold switch: its tree hangs on X,
which is isolated only by the foot's clock (PH4 for type 3). Its checks are
all related to that clock; x as above:

setup_rise  setup_rising  rise_constraint: an input rises x before the foot's
            clock rises; pass if X falls no more than PUSHOUT later AND, with
            the lowest other input fallen at the start of the precharge (the
            paper's Fig. 7/8 vector: X to stay high), X keeps GLITCH * VDD:
            a late rise joins tree nodes the precharge did not reach to X.
setup_fall  setup_rising  fall_constraint: an input (all were 1) falls x before
            evaluation; pass if X stays above GLITCH * VDD.
hold_fall   hold_rising   fall_constraint: an input (all were 1) falls x after
            evaluation starts; pass if X falls no more than PUSHOUT later.
hold_rise   hold_falling  rise_constraint: an input (X held high, the nodes
            below it discharged by the foot) rises x after evaluation ends;
            pass if X keeps GLITCH * VDD until the next precharge. Searched up
            to 1 ns past that precharge, so a figure near the hold window's
            length says: no input may rise while X is held.
Its searches run at the smallest Liberty load, where charge sharing costs X
the most (grid.constraint_load).

Table layout as in the kit: index_1 the data (constrained pin) slew
(grid.DATA_SLEWS), index_2 the clock (related pin) slew (grid.SLEWS).
"""
import math

from .. import tech
from ..topology import clocks
from . import bench
from .arcs import clock_nets
from .grid import DATA_SLEWS, SLEWS, constraint_load, phases
from .stimulus import edge_time, edges, pwl

PUSHOUT = 0.10      # relative increase of the clock-to-X fall delay
GLITCH = 0.90       # fraction of VDD X must keep when it is to stay high
STEPS = 9           # bisection steps (fixed, so runs are reproducible): the
                    # search range / 512, 12 ps at the NAND9's 4 ns phases
MAXSTEP = 0.1       # ns; pass/fail decisions need less resolution than delays
                    # (delays within 4 ps of a 0.05 ns step at NAND9, slow)
NI, NJ = len(DATA_SLEWS), len(SLEWS)

# kind -> (timing_type, constraint, initial level, related clock role and
#          edge, sign of x (-1: data before the edge), criterion, search range
#          (lo, hi) in ns as a function of the four-phase clock fp the cell states)
KINDS = {
    "setup_rise": ("setup_rising", "rise_constraint", 0, ("pre_n", "rise"), -1, "pushout", lambda fp: (-fp.width / 2, fp.width)),
    "hold_rise": ("hold_falling", "rise_constraint", 0, ("hold", "fall"), +1, "glitch", lambda fp: (-0.5, fp.width / 2)),
    "hold_fall": ("hold_rising", "fall_constraint", 1, ("pre_n", "rise"), +1, "pushout", lambda fp: (-fp.width, fp.width)),
    "setup_fall": ("setup_falling", "fall_constraint", 1, ("pre_n", "fall"), -1, "glitch", lambda fp: (-fp.width, fp.width / 2)),
}
CONVENTIONAL_KINDS = {
    "setup_rise": ("setup_rising", "rise_constraint", 0, ("eval", "rise"), -1, "pushout+glitch", lambda fp: (-fp.width / 2, fp.width)),
    "hold_rise": ("hold_falling", "rise_constraint", 0, ("eval", "fall"), +1, "glitch", lambda fp: (-0.5, fp.hold_length + 1.0)),
    "hold_fall": ("hold_rising", "fall_constraint", 1, ("eval", "rise"), +1, "pushout", lambda fp: (-fp.width, fp.width)),
    "setup_fall": ("setup_rising", "fall_constraint", 1, ("eval", "rise"), -1, "glitch", lambda fp: (-fp.width / 2, fp.width)),
}


def kinds(spec) -> dict:
    return CONVENTIONAL_KINDS if spec.version == "c4" else KINDS


def related_pin(spec, kind: str) -> str:
    return clocks(spec)[kinds(spec)[kind][3][0]]


def _lowest_other(top, a):
    """The input next to the foot other than a (the Fig. 7 input), or None
    when a is that input itself (nothing below it can hold X high)."""
    return top.inputs[0] if a != top.inputs[0] else None


def _deck(kind, xs, ctx, step):
    """One deck: for every (pin, data slew i, clock slew j) a rig whose pin
    switches at offset xs[pin][i][j] (and, for a combined criterion, a second
    rig with the lowest other input low); plus one reference rig per clock slew."""
    cell, top, spec, corner, text, ports, root = ctx
    _, _, init, (role, edge), sign, crit, _ = kinds(spec)[kind]
    vdd = tech.CORNERS[corner][1]
    fp = phases(spec)
    t_pre, t_re = edges(spec, fp)
    t_edge = edge_time(spec, clocks(spec)[role], edge, fp)
    rigs = bench.Rigs(top)
    load = f"CL{{name}} {{x}} 0 {constraint_load(spec):g}p"
    ones = {a: "VDD" for a in top.inputs}
    names = []
    for j, cs in enumerate(SLEWS):
        ck = clock_nets(rigs, spec, vdd, 3, cs, fp)
        rigs.add(f"r{j}", ck | ones, ports, load)
        for a in top.inputs:
            for i, ds in enumerate(DATA_SLEWS):
                t = t_edge + sign * xs[a][i][j]
                net = rigs.source(pwl(init, [(t, 1 - init)], vdd, ds), a.lower())
                name = f"{a}_{i}{j}".lower()
                rigs.add(name, ck | ones | {a: net}, ports, load)
                names.append(name)
                low = _lowest_other(top, a)
                if crit == "pushout+glitch" and low:
                    low_net = rigs.source(pwl(1, [(t_pre, 0)], vdd, ds), low.lower())
                    rigs.add(name + "g", ck | ones | {a: net, low: low_net}, ports, load)
                    names.append(name + "g")
    t_next = edges(spec, fp, cycle=2)[0]
    deck = bench.Deck(f"{cell} {kind} step {step} {corner}", corner, text, rigs.lines,
                      tstop=t_next, save=[f"X_{n}" for n in names]
                      + [f"X_r{j}" for j in range(NJ)], maxstep=MAXSTEP)
    return deck, root / "constraints" / f"{kind}_{step:02d}", t_re, t_next


def _delay(w, name, t_re, t_next, vdd) -> float:
    return bench.crossing(w, f"x_{name}", vdd / 2, False, t_re - 1, t_next) - t_re


def _passes(kind, spec, w, t_re, t_next, vdd, ref=None):
    """pin -> NI x NJ booleans. Pushout is measured against the all-ones rig
    of the clock slew, or against `ref` ((pin, i, j) -> delay) where given."""
    crit = kinds(spec)[kind][5]
    ones = [_delay(w, f"r{j}", t_re, t_next, vdd) for j in range(NJ)]
    def pushout(name, j):
        a, ij = name.split("_")
        r = ref[(a.upper(), int(ij[0]), j)] if ref else ones[j]
        d = _delay(w, name, t_re, t_next, vdd)
        return not math.isnan(d) and d <= (1 + PUSHOUT) * r
    def glitch(name):
        return bench.extreme(w, f"x_{name}", t_re, t_next - 0.05) >= GLITCH * vdd
    def ok(name, j):
        if crit == "pushout":
            return pushout(name, j)
        if crit == "glitch":
            return glitch(name)
        return pushout(name, j) and (f"x_{name}g" not in w or glitch(name + "g"))
    return lambda a, i, j: ok(f"{a}_{i}{j}".lower(), j)


def search(ctx) -> dict:
    """kind -> pin -> NI x NJ constraint values (ns)."""
    cell, top, spec, corner, text, ports, root = ctx
    vdd = tech.CORNERS[corner][1]
    kk = kinds(spec)
    grid = lambda v: {a: [[v] * NJ for _ in range(NI)] for a in top.inputs}
    ranges = {k: kk[k][6](phases(spec)) for k in kk}
    state = {k: (grid(ranges[k][0]), grid(ranges[k][1])) for k in kk}
    # ends of the ranges first: lo must fail, hi must pass. The conventional
    # gate's evaluation delay depends on how long its input has been settled
    # (tree nodes it precharged), so its pushout reference is the same rig at
    # the passing end, not the all-ones rig.
    jobs, meta = [], []
    for k in kk:
        for end, xs in zip(("hi", "lo"), state[k][::-1]):
            deck, folder, t_re, t_next = _deck(k, xs, ctx, 0 if end == "lo" else 1)
            jobs.append((deck, folder)); meta.append((k, end, t_re, t_next))
    clamped, refs = [], {k: None for k in kk}
    for w, (k, end, t_re, t_next) in zip(bench.run_many(jobs), meta):
        if end == "hi" and spec.version == "c4":
            refs[k] = {(a, i, j): _delay(w, f"{a}_{i}{j}".lower(), t_re, t_next, vdd)
                       for a in top.inputs for i in range(NI) for j in range(NJ)}
        ok = _passes(k, spec, w, t_re, t_next, vdd, refs[k])
        for a in top.inputs:
            for i in range(NI):
                for j in range(NJ):
                    if end == "hi" and not ok(a, i, j):
                        raise bench.SimError(f"{k} {a} slews {i},{j}: fails even at x={state[k][1][a][i][j]} ns")
                    if end == "lo" and ok(a, i, j):
                        clamped.append((k, a, i, j))
    for step in range(STEPS):
        jobs, meta, mids = [], [], {}
        for k in kk:
            lo, hi = state[k]
            mids[k] = {a: [[(lo[a][i][j] + hi[a][i][j]) / 2 for j in range(NJ)]
                           for i in range(NI)] for a in top.inputs}
            deck, folder, t_re, t_next = _deck(k, mids[k], ctx, step + 2)
            jobs.append((deck, folder)); meta.append((k, t_re, t_next))
        for w, (k, t_re, t_next) in zip(bench.run_many(jobs), meta):
            ok = _passes(k, spec, w, t_re, t_next, vdd, refs[k])
            lo, hi = state[k]
            for a in top.inputs:
                for i in range(NI):
                    for j in range(NJ):
                        (hi if ok(a, i, j) else lo)[a][i][j] = mids[k][a][i][j]
    out = {k: state[k][1] for k in kk}  # the passing end: conservative
    for k, a, i, j in clamped:
        out[k][a][i][j] = ranges[k][0]
    return out, clamped
