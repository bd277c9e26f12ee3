"""Input pin capacitances from simulation: the charge a pin's source delivers
over one edge, divided by VDD. Data pins switch where they do in use, other
inputs at 1: an HS-PDCMOS input rises in the first hold phase and falls in the
second; a conventional gate's input rises and falls within its precharge
phase (its only data window). Clock pins are measured on their own edges of
one cycle, the other clocks running."""
import numpy as np

from .. import tech
from . import bench
from .grid import CONSTRAINT_LOAD, phases
from .stimulus import SLEW_TO_RAMP, clock_events, phase_roles, pwl

SETTLE = 0.05  # ns after the ramp ends, to include the Miller charge of the edge


def _charge(w, src, t50, slew):
    """The integral of the source current over the window, its two ends
    interpolated: samples lie up to a time step apart, and the current steps
    at a ramp's corners, so the samples inside the window alone would miss up
    to 5 % of an edge's charge (seen on the conventional precharge-bar)."""
    r = slew * SLEW_TO_RAMP
    t = w["time"] * 1e9
    a, b = t50 - r / 2 - 0.005, t50 + r / 2 + SETTLE
    i = w[f"i({src.lower()})"]
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    ii = np.concatenate(([np.interp(a, t, i)], i[m], [np.interp(b, t, i)]))
    return abs(float(np.trapezoid(ii, tt * 1e-9)))


def pin_caps(cell, top, spec, corner, netlist_text, ports, run_root) -> dict:
    """pin -> (rise_capacitance, fall_capacitance) in pF."""
    vdd = tech.CORNERS[corner][1]
    fp = phases(spec)
    rigs = bench.Rigs(top)
    clocks = clock_events(fp, spec, 2)
    shared = {p: rigs.source(pwl(i, e, vdd, fp.slew), p.lower())
              for p, (i, e) in clocks.items()}
    roles = phase_roles(spec.gate_type)
    if spec.version == "c4":
        pre = fp.start(1, roles["pre"])
        d_ev = [(pre + fp.width / 4, 1), (pre + 3 * fp.width / 4, 0)]
    else:
        h1, h2 = roles["hold_window"]
        d_ev = [(fp.start(1, h1), 1), (fp.start(1, h2), 0)]
    load = f"CL{{name}} {{x}} 0 {CONSTRAINT_LOAD:g}p"
    edges, srcs = {}, []
    for a in top.inputs:
        src = f"VP{a}"
        rigs.lines.append(f"{src} p{a} 0 {pwl(0, d_ev, vdd, fp.slew)}")
        ins = {b: "VDD" for b in top.inputs} | {a: f"p{a}"}
        rigs.add(f"c{a}", shared | ins, ports, load)
        edges[a] = (src, [t for t, v in d_ev if v == 1], [t for t, v in d_ev if v == 0])
        srcs.append(src)
    for c, (init, ev) in clocks.items():
        src = f"VP{c}"
        rigs.lines.append(f"{src} p{c} 0 {pwl(init, ev, vdd, fp.slew)}")
        ins = {b: "VDD" for b in top.inputs}
        rigs.add(f"c{c}", shared | ins | {c: f"p{c}"}, ports, load)
        cyc1 = (fp.period, 2 * fp.period)
        edges[c] = (src, [t for t, v in ev if v == 1 and cyc1[0] <= t < cyc1[1]],
                    [t for t, v in ev if v == 0 and cyc1[0] <= t < cyc1[1]])
        srcs.append(src)
    deck = bench.Deck(f"{cell} pin capacitance {corner}", corner, netlist_text,
                      rigs.lines, tstop=2 * fp.period,
                      save=[f"i({s})" for s in srcs])
    w = bench.run(deck, run_root / "pincap")
    out = {}
    for pin, (src, rises, falls) in edges.items():
        cr = np.mean([_charge(w, src, t, fp.slew) for t in rises]) / vdd * 1e12
        cf = np.mean([_charge(w, src, t, fp.slew) for t in falls]) / vdd * 1e12
        out[pin] = (float(cr), float(cf))
    return out
