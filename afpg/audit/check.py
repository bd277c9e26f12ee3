"""Re-simulate a cell's Liberty entries with the audit's own deck and hold
the Liberty to them.

    python3 -m afpg.audit.check <cell> [--corner C] [--lib PATH] [--netlist PATH] [--run-dir DIR]

Simulated (afpg.audit.deck, on the extracted netlist): cell_rise,
rise_transition, cell_fall and fall_transition at five points of the tables
(the four corners of the slew-by-load grid, where a table turned over or
transposed shows, and its middle), and rise_capacitance and fall_capacitance
of every pin. Each Liberty entry at those points must lie within
max(5 % of the simulated figure, 2 ps) for times and max(5 %, 0.1 fF) for
capacitances; `capacitance` is held to the mean of the two. The points are
the Liberty's own index entries, found again in the file judged: a table
whose index no longer holds a point is a miss, never an interpolation.
The setup and hold tables are not audited (UNMET.md).

The run folder keeps the figures as `audit.json`: the release check
(afpg.signoff.release_check) holds each released Liberty to it without
simulating again. A Liberty without the cell, a pin, an arc or a table, and
a record that is missing or garbled, are errors naming the part.
"""
import argparse
import json
import math
import pathlib

from .. import tech
from ..charz import libread, netlist as nl
from ..inputs import InputError, need, read_json
from ..liberty import cell_lib_path
from ..spec import parse_name
from ..topology import build
from . import deck as D

TIME_TOL, CAP_TOL, REL_TOL = 0.002, 0.0001, 0.05     # ns, pF, of the simulated figure
FIGURES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def arc_of(spec, figure) -> tuple:
    """(related pin, timing_type) of the timing group that holds `figure`:
    X rises on precharge-bar's fall, falls on the evaluation clock's rise."""
    pre, ev = D.arc_clocks(spec)
    return (pre, "falling_edge") if figure in FIGURES[:2] else (ev, "rising_edge")


def tables(lib, path, cell: str) -> dict:
    """figure -> table (ns, pF) of `cell` in the library `lib` read from `path`."""
    spec, top = parse_name(cell), build(parse_name(cell))
    cells = lib.find("cell", cell)
    if len(cells) != 1:
        raise InputError(f"{path}: {len(cells)} cell({cell}) groups, want one")
    pins = cells[0].find("pin", top.output)
    if len(pins) != 1:
        raise InputError(f"{path}: cell {cell} has {len(pins)} pin({top.output}) groups, want one")
    out = {}
    for fig in FIGURES:
        pin, ttype = arc_of(spec, fig)
        found = [t.one(fig) for t in pins[0].find("timing") if t.attr("related_pin") == pin
                 and t.attr("timing_type") == ttype and t.find(fig)]
        if len(found) != 1:
            raise InputError(f"{path}: cell {cell} has {len(found)} {fig} tables in a {ttype} "
                             f"timing group of {pin} -> {top.output}, want one")
        out[fig] = libread.table(found[0], lib)
    return out


def grid_points(tab: dict) -> list:
    """The four corners (least and greatest slew by least and greatest load)
    and the middle (the median of each index) of a table's grid, whatever
    order its index lists them in."""
    i1, i2 = sorted(tab["index_1"]), sorted(tab["index_2"])
    return [(i1[0], i2[0]), (i1[0], i2[-1]), (i1[-1], i2[0]), (i1[-1], i2[-1]),
            (i1[len(i1) // 2], i2[len(i2) // 2])]


def entry(tab: dict, slew: float, load: float):
    """The table's entry at exactly that slew and load (1e-9 ns or pF), or None."""
    near = lambda idx, x: [k for k, v in enumerate(idx) if abs(v - x) <= 1e-9]
    i, j = near(tab["index_1"], slew), near(tab["index_2"], load)
    return tab["values"][i[0]][j[0]] if len(i) == 1 and len(j) == 1 else None


def within(sim: float, table: float, floor: float) -> tuple:
    tol = max(REL_TOL * abs(sim), floor)
    return abs(table - sim) <= tol, tol


def judge(lib, path, cell: str, rec: dict) -> list:
    """Miss lines of `cell` in the library `lib` (read from `path`) against
    the audit record `rec`."""
    misses, tabs = [], tables(lib, path, cell)
    head = f"{path}: {cell} {rec['corner']}"
    for fig in FIGURES:
        for (slew, load), sim in zip(rec["points"], rec["timing"][fig]):
            have = entry(tabs[fig], slew, load)
            at = f"{fig} at slew {slew:g} ns, load {load:g} pF"
            if have is None:
                misses.append(f"{head}: {at}: no such index point in the table")
                continue
            ok, tol = within(sim, have, TIME_TOL)
            if not ok:
                misses.append(f"{head}: {at}: table {have:.6f} ns, simulated {sim:.6f} ns "
                              f"(tolerance {tol * 1000:.2f} ps)")
    group = lib.find("cell", cell)[0]
    for pin, (rise, fall) in rec["pins"].items():
        found = group.find("pin", pin)
        if len(found) != 1:
            misses.append(f"{head}: {len(found)} pin({pin}) groups, want one")
            continue
        for attr, sim in (("rise_capacitance", rise), ("fall_capacitance", fall),
                          ("capacitance", (rise + fall) / 2)):
            have = libread.number(found[0], attr, lib)
            ok, tol = within(sim, have, CAP_TOL)
            if not ok:
                misses.append(f"{head}: pin {pin} {attr} {have:.6f} pF, simulated {sim:.6f} pF "
                              f"(tolerance {tol * 1000:.3f} fF)")
    return misses


def run_folder(cell: str, corner: str, root=pathlib.Path("build")) -> pathlib.Path:
    return root / cell / "char" / corner / "audit"


def simulate(cell, corner, netlist_path, points, folder) -> dict:
    """The record of one audit run: the figures at `points` and every pin's."""
    text = nl.read(netlist_path, cell)
    d = D.Deck(cell, corner, nl.subckt_ports(text, cell))
    for k, (slew, load) in enumerate(points):
        d.timing_point(k, slew, load)
    for pin in d.top.inputs + d.top.clocks:
        d.pin_charge(pin)
    got = D.run(d, text, folder)
    vdd = tech.CORNERS[corner][1]
    return {"cell": cell, "corner": corner, "netlist": str(netlist_path),
            "points": [list(p) for p in points],
            "timing": {f: [got[("timing", k, f)] * 1e9 for k in range(len(points))] for f in FIGURES},
            "pins": {p: [abs(got[("pin", p, e)]) / vdd * 1e12 for e in ("rise", "fall")]
                     for p in d.top.inputs + d.top.clocks}}


def read_record(cell: str, corner: str, root=pathlib.Path("build")) -> dict:
    """The cell's audit record at `corner`; InputError when it is missing,
    of another cell, corner or netlist, or holds a figure that is no number."""
    path = run_folder(cell, corner, root) / "audit.json"
    rec = read_json(path, f"make {root}/{cell}/audit_{corner}.ok")
    top = build(parse_name(cell))
    bad = [k for k, v in (("cell", cell), ("corner", corner)) if rec.get(k) != v]
    if pathlib.PurePath(str(rec.get("netlist"))).parts[-3:] != nl.extracted_path(cell).parts[-3:]:
        bad.append("netlist")
    num = lambda v: isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0
    pts, timing, pins = rec.get("points"), rec.get("timing"), rec.get("pins")
    if not (isinstance(pts, list) and pts and all(isinstance(p, list) and len(p) == 2
                                                  and all(map(num, p)) for p in pts)):
        bad.append("points")
    elif not (isinstance(timing, dict) and set(timing) == set(FIGURES) and all(
            isinstance(v, list) and len(v) == len(pts) and all(map(num, v)) for v in timing.values())):
        bad.append("timing")
    if not (isinstance(pins, dict) and set(pins) == set(top.inputs + top.clocks) and all(
            isinstance(v, list) and len(v) == 2 and all(map(num, v)) for v in pins.values())):
        bad.append("pins")
    if bad:
        raise InputError(f"{path}: not the audit record of {cell} at {corner} "
                         f"(wrong or missing: {', '.join(bad)})")
    return rec


OPTIONS = {"--lib": "Liberty to judge (default: the cell's build view)",
           "--netlist": "netlist to simulate (default: extracted)",
           "--run-dir": "run folder (default build/<cell>/char/<corner>/audit)"}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m afpg.audit.check")
    ap.add_argument("cell")
    ap.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(tech.CORNERS))
    for flag, what in OPTIONS.items():
        ap.add_argument(flag, help=what)
    a = ap.parse_args(argv)
    parse_name(a.cell)
    path = need(a.lib or cell_lib_path(a.cell, a.corner), f"the Liberty of {a.cell}")
    lib = libread.read(path)
    points = grid_points(tables(lib, path, a.cell)["cell_fall"])
    net = nl.choose(a.cell, a.netlist)
    folder = pathlib.Path(a.run_dir) if a.run_dir else run_folder(a.cell, a.corner)
    rec = simulate(a.cell, a.corner, net, points, folder)
    (folder / "audit.json").write_text(json.dumps(rec, indent=1, sort_keys=True))
    misses = judge(lib, path, a.cell, rec)
    for m in misses:
        print(f"[audit] MISS {m}")
    n = len(points) * len(FIGURES) + 3 * len(rec["pins"])
    print(f"[audit] {'PASS' if not misses else f'FAIL ({len(misses)})'}: {a.cell} {a.corner}, "
          f"{n} entries of {path} against the audit's simulation")
    return 1 if misses else 0


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
