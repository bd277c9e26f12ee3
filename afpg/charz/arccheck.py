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

The run folder keeps the simulation as `arc.json` (cell, corner, arc, slew,
load, simulated delay): the release check (afpg.signoff.release_check) holds
the released Liberty's table to it without simulating again.
"""
import argparse
import json
import math
import pathlib

from .. import tech
from ..inputs import InputError, need, read_json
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
    return arc_table(libread.read(path), path, cell, output, pre)  # LibertyError names file, line


def arc_table(lib, path, cell: str, output: str, pre: str) -> dict:
    """read_arc on a library already read from `path`."""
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


def run_folder(cell: str, corner: str, root=pathlib.Path("build")) -> pathlib.Path:
    return root / cell / "char" / corner / "arccheck"


def read_record(cell: str, corner: str, root=pathlib.Path("build")) -> dict:
    """The arc simulated by the cell's own arc check at `corner`, as written
    by main(); InputError when it is missing, garbled or of another arc."""
    path = run_folder(cell, corner, root) / "arc.json"
    rec = read_json(path, f"make {root}/{cell}/arc_{corner}.ok")
    spec = parse_name(cell)
    want = {"cell": cell, "corner": corner, "output": build(spec).output, "pin": eval_clock(spec)}
    wrong = [k for k, v in want.items() if rec.get(k) != v]
    # of the extracted netlist (a run on another --netlist is no record of the cell)
    if pathlib.PurePath(str(rec.get("netlist"))).parts[-3:] != nl.extracted_path(cell).parts[-3:]:
        wrong.append("netlist")
    number = lambda v: isinstance(v, (int, float)) and not isinstance(v, bool)
    nums = [k for k in ("slew_ns", "load_pf", "simulated_ns") if not number(rec.get(k))]
    window = rec.get("window_ns")
    if not (isinstance(window, list) and len(window) == 2 and all(map(number, window))):
        nums.append("window_ns")
    if wrong or nums or rec["slew_ns"] <= 0 or rec["load_pf"] <= 0:
        raise InputError(f"{path}: not the record of {cell}'s arc at {corner} "
                         f"(wrong or missing: {', '.join(wrong + nums) or 'slew or load not > 0'})")
    return rec


def verdict(rec: dict, tab: dict) -> tuple:
    """(passes, the line that says why): the simulated delay of `rec` against
    `tab` interpolated at the record's slew and load."""
    want = interp(tab, rec["slew_ns"], rec["load_pf"])
    got = rec["simulated_ns"]
    head = (f"{rec['cell']} {rec['corner']}: {rec['pin']} rise -> {rec['output']} fall at slew "
            f"{rec['slew_ns']:g} ns, load {rec['load_pf']:g} pF: ")
    if not math.isfinite(got):
        # no delay to compare: the cell failed to evaluate, a verdict of its own
        lo, hi = rec["window_ns"]
        return False, head + (f"{rec['output']} did not fall through VDD/2 between {lo:.4g} and "
                              f"{hi:.4g} ns, table {want:.4f} ns: FAIL")
    tol = max(REL_TOL * abs(want), ABS_TOL)
    ok = abs(got - want) <= tol
    return ok, head + (f"simulated {got:.4f} ns, table {want:.4f} ns, "
                       f"|diff| {abs(got - want) * 1000:.2f} ps (tolerance {tol * 1000:.2f} ps): "
                       f"{'PASS' if ok else 'FAIL'}")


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
    folder = pathlib.Path(a.run_dir) if a.run_dir else run_folder(a.cell, a.corner)
    got, window = simulate_fall(a.cell, a.corner, path, slew, load, folder)
    rec = {"cell": a.cell, "corner": a.corner, "pin": pre, "output": top.output,
           "slew_ns": slew, "load_pf": load, "simulated_ns": got, "window_ns": list(window),
           "netlist": str(path)}
    # NaN is written as such: a record of an arc that did not evaluate, never a delay
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "arc.json").write_text(json.dumps(rec, indent=1, sort_keys=True))
    ok, line = verdict(rec, tab)
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
