"""Re-simulate one arc and check it lies on its Liberty table.

    python3 -m afpg.charz.arccheck <cell> [--lib PATH] [--corner C] [--netlist PATH] [--run-dir DIR]

The arc: evaluation clock rise -> X fall (the evaluation) at the middle
slew and load of the table, simulated in a deck of its own (one instance).
Pass: |sim - table| <= max(5 %, 2 ps), the table bilinearly interpolated.
X not falling in the window is a FAIL that says so (no delay to compare).
The table is read in the units its file states (time_unit,
capacitive_load_unit; afpg.charz.libread), so slew, load and delay are in ns
and pF whatever the file's units: a file that changes a unit line and keeps
its numbers states other delays or loads, and is judged on them.
A Liberty that is missing, does not parse, lacks a unit line, the cell, its
output pin, the one rising_edge arc or a whole cell_fall table is an error
naming the file and the part, never a verdict.
"""
import argparse
import math
import pathlib

from .. import tech
from ..inputs import InputError, need
from ..liberty import cell_lib_path
from ..spec import parse_name
from ..topology import build
from . import bench, libread, netlist as nl
from .arcs import clock_nets
from .stimulus import edges, eval_clock
from .grid import phases

REL_TOL, ABS_TOL = 0.05, 0.002  # ns


def interp(tab: dict, x: float, y: float) -> float:
    """Bilinear interpolation (extrapolation at the edges) of a 2-D table."""
    def seg(idx, v):
        i = max(0, min(len(idx) - 2, sum(1 for t in idx if t <= v) - 1))
        return i, (v - idx[i]) / (idx[i + 1] - idx[i])
    i, fx = seg(tab["index_1"], x)
    j, fy = seg(tab["index_2"], y)
    v = tab["values"]
    return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
            + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def simulate_fall(cell, corner, netlist_path, slew, load, folder) -> tuple:
    """(delay in ns, nan when X does not fall in the window; the window in ns)."""
    spec = parse_name(cell)
    top = build(spec)
    text = bench.dut_netlist(cell, netlist_path)
    vdd = tech.CORNERS[corner][1]
    fp = phases(spec)
    rigs = bench.Rigs(top)
    ck = clock_nets(rigs, spec, vdd, 2, slew, fp)
    rigs.add("arc", ck | {a: "VDD" for a in top.inputs}, nl.subckt_ports(text, cell),
             load=f"CL{{name}} {{x}} 0 {load:g}p")
    _, t_re = edges(spec, fp)
    deck = bench.Deck(f"{cell} arc re-simulation {corner}", corner, text, rigs.lines,
                      tstop=t_re + fp.width, save=["X_arc"], maxstep=0.01)
    w = bench.run(deck, folder)
    window = (t_re - 1, t_re + fp.width)
    return bench.crossing(w, "x_arc", vdd / 2, False, *window) - t_re, window


def read_arc(path, cell: str, output: str, pre: str) -> dict:
    """The cell_fall table (ns, indexed by ns and pF) of the rising_edge arc
    pre -> output in the Liberty at `path`; InputError naming the file and
    the part it lacks."""
    path = need(path, f"the Liberty of {cell}")
    lib = libread.read(path)            # a LibertyError names the file and line
    cells = lib.find("cell", cell)
    if len(cells) != 1:
        raise InputError(f"{path}: {len(cells)} cell({cell}) groups, want one")
    pins = cells[0].find("pin", output)
    if len(pins) != 1:
        raise InputError(f"{path}: cell {cell} has {len(pins)} pin({output}) groups, want one")
    timing = [t for t in pins[0].find("timing") if t.attr("related_pin") == pre
              and t.attr("timing_type") == "rising_edge"]
    if len(timing) != 1 or len(timing[0].find("cell_fall")) != 1:
        raise InputError(f"{path}: cell {cell} has no single rising_edge timing group "
                         f"{pre} -> {output} with a cell_fall table")
    try:
        tab = libread.table(timing[0].one("cell_fall"), lib)
    except ValueError as e:
        raise InputError(f"{path}: cell_fall of {pre} -> {output} does not parse ({e})") from None
    n1, n2 = len(tab["index_1"]), len(tab["index_2"])
    vals = [v for row in tab["values"] for v in row]
    if (n1 < 2 or n2 < 2 or len(tab["values"]) != n1 or any(len(r) != n2 for r in tab["values"])
            or not all(math.isfinite(v) for v in vals + tab["index_1"] + tab["index_2"])):
        raise InputError(f"{path}: cell_fall of {pre} -> {output} is not a whole "
                         f"{n1} x {n2} table of numbers")
    return tab


def main(argv=None):
    ap = argparse.ArgumentParser(prog="afpg.charz.arccheck")
    ap.add_argument("cell")
    ap.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(tech.CORNERS))
    ap.add_argument("--lib", help="Liberty to check (default: the cell's build view)")
    ap.add_argument("--netlist", help="netlist to simulate (default: extracted)")
    ap.add_argument("--run-dir", help="run folder (default build/<cell>/char/<corner>/arccheck)")
    a = ap.parse_args(argv)
    spec = parse_name(a.cell)
    top = build(spec)
    pre = eval_clock(spec)
    tab = read_arc(a.lib or cell_lib_path(a.cell, a.corner), a.cell, top.output, pre)
    path = nl.choose(a.cell, a.netlist)
    nl.read(path, a.cell)
    slew = tab["index_1"][len(tab["index_1"]) // 2]
    load = tab["index_2"][len(tab["index_2"]) // 2]
    want = interp(tab, slew, load)
    folder = pathlib.Path(a.run_dir or pathlib.Path("build") / a.cell / "char" / a.corner / "arccheck")
    got, window = simulate_fall(a.cell, a.corner, path, slew, load, folder)
    head = (f"{a.cell} {a.corner}: {pre} rise -> {top.output} fall at slew {slew:g} ns, "
            f"load {load:g} pF: ")
    if math.isnan(got):
        # no delay to compare: the cell failed to evaluate, a verdict of its own
        print(head + f"{top.output} did not fall through VDD/2 between {window[0]:.4g} and "
              f"{window[1]:.4g} ns, table {want:.4f} ns: FAIL")
        return 1
    tol = max(REL_TOL * abs(want), ABS_TOL)
    ok = abs(got - want) <= tol
    print(head + f"simulated {got:.4f} ns, table {want:.4f} ns, "
          f"|diff| {abs(got - want) * 1000:.2f} ps (tolerance {tol * 1000:.2f} ps): "
          f"{'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
