"""The routed pipeline block: python3 -m afpg.block

Builds afpg_pipe (tests/cases/block/), a four-phase pipeline that uses every
library cell, with OpenROAD-flow-scripts from the fresh release tree
(build/release), then signs it off: the four-phase discipline check on the
synthesized and the routed netlist, the kit's KLayout DRC (no density) on the
flow's GDS, the kit's KLayout LVS (strict ports) against OpenROAD's CDL, and
OpenSTA at every corner of the block spec with the flow's parasitics. Prints a
line per step, writes build/block/report.txt, exits non-zero on any miss.
"""
import argparse
import os
import pathlib
import re
import sys
import time
import tomllib

from .. import netlist_v, phasecheck, spec, tech
from . import flow, gds, signoff, sta

OUT = pathlib.Path("build/block")
RELEASE = pathlib.Path("build/release")
CASES = pathlib.Path("tests/cases/block")
SPEC = CASES / "spec.toml"
TOP = tomllib.loads(SPEC.read_text())["design"]


def say(msg: str) -> None:
    print(msg, flush=True)


def masters(netlist: pathlib.Path) -> dict:
    """instance -> master of the netlist's top module."""
    mod = netlist_v.read(netlist.read_text())[TOP]
    return {i.name: i.cell for i in mod.instances}


def spef_of(block_spec: dict, f: flow.Flow) -> dict:
    """Device corner -> SPEF: the flow extracts its one RC corner
    (flow.RC_CORNER); a device corner paired with another has none."""
    out = {}
    for name, c in block_spec["corners"].items():
        if c["rc"] != flow.RC_CORNER:
            raise SystemExit(f"block: no SPEF for RC corner {c['rc']} of corner {name}")
        out[name] = f.final_spef
    return out


def run_sta(block_spec, f: flow.Flow, sdc: pathlib.Path, out: pathlib.Path,
            release=RELEASE) -> tuple:
    """OpenSTA on the flow's routed block at every corner of the spec with
    this SDC: (results, corner -> Liberty corner, misses)."""
    corners = {n: c["liberty"] for n, c in block_spec["corners"].items()}
    res = sta.run(f.final_v, spef_of(block_spec, f), sdc, release, corners,
                  masters(f.final_v), TOP, out)
    return res, corners, sta.misses(res, corners)


def timing(block_spec, f, misses) -> list:
    res, corners, missed = run_sta(block_spec, f, CASES / "afpg_pipe.sdc", OUT / "sta")
    misses += missed
    lines = [f"worst {kind} slack {c}: {res['slack'].get((c, kind))} ns"
             for c in corners for kind in ("setup", "hold")]
    cs = res["clock_slack"]             # None: no check of that kind on that clock
    fmt = lambda v: "no check" if v is None else f"{v} ns"
    lines += [f"  {c} {clk}: setup {fmt(cs.get((c, 'setup', clk)))}, hold {fmt(cs.get((c, 'hold', clk)))}"
              for c in corners for clk in sorted({k[2] for k in cs})]
    timed = sum(1 for s in res["arcs"].values() if s is not None)
    lines.append(f"dynamic-cell arcs timed: {timed} of {res['arc_count'] * len(corners)} "
                 f"({res['arc_count']} arcs x {len(corners)} corners)")
    pin, slack = res.get("cap_worst", (None, None))
    lines.append(f"max capacitance: nearest {pin}, slack {slack} pF")
    lines.append(f"max slew violations: {len(res['slew'])} (UNMET.md row 8)")
    return lines + [f"  {l}" for l in res["slew"]]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m afpg.block", description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    t0 = time.monotonic()
    if tech.kit_missing():
        say(tech.kit_missing())
        return 1
    block_spec = tomllib.loads(SPEC.read_text())
    OUT.mkdir(parents=True, exist_ok=True)
    misses, rep = [], [f"block {TOP}"]

    say(f"[1/5] OpenROAD-flow-scripts ({flow.FLOW_HOME}), library from {RELEASE}/")
    f, rc = flow.run(OUT / "orfs", TOP, RELEASE, say, len(os.sched_getaffinity(0)))
    if rc or not f.final_gds.exists() or not f.final_cdl.exists():
        misses.append(f"flow failed (make exit {rc}; see {f.work}/flow.log)")
        return finish(rep, misses, t0)
    placed = masters(f.final_v)
    counts = {s.name: sum(1 for m in placed.values() if m == s.name) for s in spec.LIBRARY}
    lost = [c for c, n in counts.items() if n == 0]
    if lost:
        misses.append(f"library cells missing from the block: {', '.join(lost)}")
    viol = f.router_violations()
    die = re.search(r"DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", f.final_def.read_text())
    rep += [f"cells: {len(placed)} (fillers left out); ours: "
            + ", ".join(f"{n} x {c}" for c, n in counts.items()),
            f"die: {int(die[3]) / 1000} x {int(die[4]) / 1000} um",
            f"router violations: {viol}"]
    say("  " + "\n  ".join(rep[1:]))
    if viol != 0:
        misses.append(f"router violations: {viol}")

    say("[2/5] four-phase discipline check (synthesized and routed netlists)")
    for net in (f.synth_v, f.final_v):
        found = phasecheck.check(net.read_text(), block_spec, TOP)
        rep.append(f"phasecheck {net.name}: {len(found)} violations")
        say(f"  {rep[-1]}")
        misses += [f"phasecheck {net.name}: {v}" for v in found]

    say("[3/5] kit DRC (full deck, no density) on the flow's GDS")
    drc_items, rules = signoff.drc(f.final_gds, TOP, OUT / "drc")
    rep.append(f"DRC items: {drc_items} {rules if rules else ''}")
    say(f"  {rep[-1]}")
    if drc_items:
        misses.append(rep[-1])

    say("[4/5] kit LVS (strict top ports) against OpenROAD's CDL")
    lvs_gds, netlist = OUT / f"{TOP}_lvs.gds", OUT / f"{TOP}_lvs.cdl"
    gds.lvs_copy(f.final_gds, TOP, lvs_gds)
    signoff.schematic(f.final_cdl, [RELEASE / "cdl" / "afpg_stdcell.cdl"], netlist)
    lvs_ok, why = signoff.lvs(lvs_gds, netlist, TOP, OUT / "lvs")
    rep.append(f"LVS: {'match' if lvs_ok else 'MISMATCH'}")
    say(f"  {rep[-1]}")
    if not lvs_ok:
        misses.append("LVS: netlists do not match: " + "; ".join(why[:5]))

    say("[5/5] OpenSTA at every corner of the block spec, flow parasitics")
    lines = timing(block_spec, f, misses)
    rep += lines
    say("  " + "\n  ".join(lines))
    return finish(rep, misses, t0)


def finish(rep, misses, t0) -> int:
    seconds = time.monotonic() - t0
    rep += [f"run time s: {seconds:.0f}", f"verdict: {'PASS' if not misses else 'FAIL'}"]
    rep += [f"miss: {x}" for x in misses]
    (OUT / "report.txt").write_text("\n".join(rep) + "\n")
    say(f"report: {OUT}/report.txt ({seconds:.0f} s) -> {'PASS' if not misses else 'FAIL'}")
    for x in misses:
        say(f"  miss: {x}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
