"""The routed pipeline block: python3 -m afpg.block

Place and route afpg_pipe (tests/cases/block/), a four-phase pipeline that
uses every library cell, in OpenROAD; merge the GDS, run the kit's KLayout DRC
and LVS, and write build/block/report.txt. Prints a line per step; exits
non-zero on any miss (a library cell missing from the placed block, router
violations, negative slack, DRC items, LVS mismatch, a tool that failed).
"""
import argparse
import pathlib
import shutil
import sys
import time

from .. import spec, tech
from ..topology import build
from . import gds, pnr, signoff, views

TOP = "afpg_pipe"
OUT = pathlib.Path("build/block")
# every clock pin of the library: the block uses them all, each is timed
CLOCKS = tuple(sorted({p for s in spec.LIBRARY for p in build(s).clocks}))


def say(msg: str) -> None:
    print(msg, flush=True)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m afpg.block", description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    t0 = time.monotonic()
    if tech.kit_missing():
        say(tech.kit_missing())
        return 1
    cells = [s.name for s in spec.LIBRARY]
    if shutil.which("openroad") is None:
        say("block: openroad not found on PATH")
        return 1
    out = OUT.resolve()
    out.mkdir(parents=True, exist_ok=True)
    misses = []

    say(f"[1/5] views of {len(cells)} library cells")
    try:
        v = views.resolve(cells)
    except views.MissingView as e:
        say(f"  {e}")
        return 1
    for k in views.KINDS:
        say(f"  {k}: {' '.join(p.name for p in v[k])}")

    say("[2/5] place and route (OpenROAD)")
    m = pnr.run(v, out, say, CLOCKS)
    counts = {c: int(m.get(f"count_{c}", 0)) for c in cells}
    say("  placed: " + ", ".join(f"{n} x {c}" for c, n in counts.items()))
    lost = [c for c, n in counts.items() if n == 0]
    if lost:
        misses.append(f"library cells missing from the block: {', '.join(lost)}")
    if m.get("openroad_rc") != "0":
        misses.append(f"openroad failed ({m.get('openroad_rc')}; see {OUT}/pnr.log)")
    viol = m.get("router_violations")
    say(f"  router violations: {viol}")
    if viol != "0":
        misses.append(f"router violations: {viol}")
    slack = {}
    for clk in CLOCKS:
        s, h = m.get(f"slack_setup_{clk}", "missing"), m.get(f"slack_hold_{clk}", "missing")
        slack[clk] = (s, h)
        say(f"  slack {clk}: setup {s} hold {h}")
        for kind, val in (("setup", s), ("hold", h)):
            if val == "missing" or (val != "none" and float(val) < 0):
                misses.append(f"{kind} slack {clk}: {val}")

    drc_items, rules, lvs_ok = None, {}, False
    if m.get("done") == "1":
        say("[3/5] merge GDS (KLayout LEF/DEF reader, kit and cell GDS)")
        merged, lvs_gds = out / f"{TOP}.gds", out / f"{TOP}_lvs.gds"
        empty = gds.merge(out / f"{TOP}.def", [tech.KIT_TECH_LEF, tech.KIT_LEF, *v["lef"]],
                          [tech.KIT_GDS, *v["gds"]], TOP, merged)
        if empty:
            misses.append(f"cells without layout in the merged GDS: {', '.join(empty)}")
        gds.lvs_copy(merged, TOP, lvs_gds)
        say(f"  {merged.name}, {lvs_gds.name} (texts below the top removed)")

        say("[4/5] kit DRC (full deck, no density)")
        drc_items, rules = signoff.drc(merged, TOP, out / "drc")
        say(f"  DRC items: {drc_items} {rules if rules else ''}")
        if drc_items:
            misses.append(f"DRC items: {drc_items} {rules}")

        say("[5/5] kit LVS (strict top ports)")
        netlist = out / f"{TOP}_lvs.cdl"
        signoff.schematic(out / f"{TOP}.cdl", v["cdl"], netlist)
        lvs_ok, why = signoff.lvs(lvs_gds, netlist, TOP, out / "lvs")
        say(f"  LVS: {'match' if lvs_ok else 'MISMATCH'}")
        if not lvs_ok:
            misses.append("LVS: netlists do not match: " + "; ".join(why[:5]))
    else:
        misses.append("no routed design: GDS, DRC and LVS not run")

    seconds = time.monotonic() - t0
    rep = [f"block {TOP}",
           f"cells: {m.get('cells')} + {m.get('fillers')} fillers; ours: "
           + ", ".join(f"{n} x {c}" for c, n in counts.items()),
           f"cell area um2: {m.get('cell_area_um2')}  core um2: {m.get('core_area_um2')}  "
           f"die um2: {m.get('die_area_um2')}",
           f"router violations: {viol}"]
    rep += [f"worst slack {clk}: setup {s} hold {h} ns" for clk, (s, h) in slack.items()]
    rep.append("(none: no timing check or arc of the design uses that clock edge kind)")
    rep += [f"DRC items: {drc_items}", f"LVS: {'match' if lvs_ok else 'MISMATCH'}",
            f"run time s: {seconds:.0f}",
            f"verdict: {'PASS' if not misses else 'FAIL'}"] + [f"miss: {x}" for x in misses]
    (out / "report.txt").write_text("\n".join(rep) + "\n")
    say(f"report: {OUT}/report.txt ({seconds:.0f} s) -> {'PASS' if not misses else 'FAIL'}")
    for x in misses:
        say(f"  miss: {x}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
