"""Re-simulate one arc and check it lies on its Liberty table.

    python3 -m afpg.charz.arccheck <cell> [--lib PATH] [--corner C] [--netlist PATH] [--run-dir DIR]

The arc: evaluation clock rise -> X fall (the evaluation) at the middle
slew and load of the table, simulated in a deck of its own (one instance).
Pass: |sim - table| <= max(5 %, 2 ps), the table bilinearly interpolated.
"""
import argparse
import pathlib

from .. import tech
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


def simulate_fall(cell, corner, netlist_path, slew, load, folder) -> float:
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
    return bench.crossing(w, "x_arc", vdd / 2, False, t_re - 1, t_re + fp.width) - t_re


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
    lib = libread.read(a.lib or cell_lib_path(a.cell, a.corner))
    pin = lib.one("cell", a.cell).one("pin", top.output)
    pre = eval_clock(spec)
    timing = [t for t in pin.find("timing") if t.attr("related_pin") == pre
              and t.attr("timing_type") == "rising_edge"]
    if len(timing) != 1:
        print(f"FAIL: no single rising_edge arc {pre} -> {top.output} in the Liberty")
        return 1
    tab = libread.table(timing[0].one("cell_fall"), lib)
    slew = tab["index_1"][len(tab["index_1"]) // 2]
    load = tab["index_2"][len(tab["index_2"]) // 2]
    want = interp(tab, slew, load)
    folder = pathlib.Path(a.run_dir or pathlib.Path("build") / a.cell / "char" / a.corner / "arccheck")
    got = simulate_fall(a.cell, a.corner, nl.choose(a.cell, a.netlist), slew, load, folder)
    tol = max(REL_TOL * abs(want), ABS_TOL)
    ok = abs(got - want) <= tol
    print(f"{a.cell} {a.corner}: {pre} rise -> {top.output} fall at slew {slew} ns, "
          f"load {load} pF: simulated {got:.4f} ns, table {want:.4f} ns, "
          f"|diff| {abs(got - want) * 1000:.1f} ps (tolerance {tol * 1000:.1f} ps): "
          f"{'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
