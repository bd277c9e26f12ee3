"""Damaged copies of a cell, each of which the gate that exists for it must
catch, for the damage's reason; and the LVS tolerance on both sides of its
limit. One fixed list (tests/damage/plan.py), the same on every cell, derived from the
cell's topology only: nothing is drawn at random.

    python3 -m tests.damage <cell> [--only CASE ...]
writes build/<cell>/damage/<case>/ and build/<cell>/damage/report.txt;
exit 1 when any expectation is not met.

A damaged copy goes through the product's own stage commands (tests/damage/
gates.py): the LVS stage with --gds/--ext or --cdl, the kit DRC, the LEF
check, the functional bench on the extraction of the damaged GDS (one
extraction per copy, shared with Netgen), the arc re-simulation with --lib.
A gate "catches" a damage when it ran to its verdict, failed, and its reason
matches the damage (an LVS mismatch of a device, net or pin; the rule that was
broken; the halved table); a crash or a missing file never counts. The
controls (the undamaged GDS and Liberty through the same paths, sizes just
inside each LVS tolerance) must pass.

A gate that did not run to its verdict (crashed, no verdict line, a missing
damaged view, a work folder that could not be made) is an unmet row whatever
was expected of it (a pass, a catch, a record or a known miss): the run
fails naming it. A base view of the cell missing or empty stops the run
before any case (exit 1, one line naming each).
"""
import argparse
import json
import pathlib
import re
import shutil
import time

from afpg.inputs import need
from afpg.signoff import lvs
from afpg.spec import parse_name

from . import gates, geometry as geo, twin
from .gates import CORNER
from .plan import HALVED, KNOWN_MISSES, PASS, RECORD, Case, plan


def run_gates(cell: str, case: Case, base: pathlib.Path, damaged: pathlib.Path, work: pathlib.Path,
              taken=()) -> list:
    """Verdicts of the gates this view goes through, but those in `taken`
    (decided by the twin, tests/damage/twin.py)."""
    lvs_taken = all(g in taken for g in ("lvs:ports", "lvs:klayout", "lvs:netgen"))
    if case.view == "cdl":
        return [] if lvs_taken else gates.lvs(cell, work, cdl=damaged)
    if case.view == "netgen":
        if "lvs:netgen" in taken:
            return []
        r = lvs.check_netgen(cell, base / "ext" / f"{cell}.lvs.spice", damaged, work / "lvs")
        return [gates.Verdict("lvs:netgen", not r.passed, r.compared, "; ".join(r.reasons))]
    if case.view in ("lef", "lef_gds") and "lefcheck" in taken:
        return []
    if case.view == "lef":
        return [gates.lefcheck(cell, base / f"{cell}.gds", damaged, work)]
    if case.view == "lef_gds":
        return [gates.lefcheck(cell, damaged, base / f"{cell}.lef", work)]
    if case.view == "lib":
        control, table = gates.arccheck(cell, base / f"{cell}__{CORNER}.lib", work, "arccheck_control")
        got, halved = gates.arccheck(cell, damaged, work)
        if control.failed or not control.ran:
            return [gates.Verdict("arccheck", True, False, f"control (undamaged Liberty): {control.why}")]
        if got.failed and got.ran and abs(halved - table / 2) <= 1e-4:
            got.why += f" ({HALVED}: control table {table} ns)"
        return [got]
    out = []                                            # gds
    if "drc" in case.expect and "drc" not in taken:
        out.append(gates.drc(cell, damaged, work))
    want_lvs = any(g.startswith("lvs:") for g in case.expect) and not lvs_taken
    if want_lvs or "functional" in case.expect:
        ext = gates.extract(cell, damaged, work)
        if ext is None:
            return out + [gates.Verdict(g, True, False, "extraction failed") for g in case.expect
                          if g != "drc" and g not in taken]
        if want_lvs:
            out += gates.lvs(cell, work, gds=damaged, ext=ext / f"{cell}.lvs.spice")
        if "functional" in case.expect:
            out.append(gates.functional(cell, ext / f"{cell}.pex.spice", work))
    return out


def _want(case: Case, gate: str) -> str:
    w = case.expect.get(gate, RECORD)
    return "-" if w == RECORD else "PASS" if w is PASS else "FAIL"


def judge(case: Case, verdicts: list, taken=None) -> list:
    """Rows (case, gate, expected, got, met, reason); gates run but not
    expected are rows too (met None: recorded, not judged); `taken`, gate
    -> the twin's row, stands for gates not run here. A gate that did not
    run to its verdict, or an expected gate with no verdict, is unmet."""
    rows, seen = list((taken or {}).values()), set(taken or {})
    for v in verdicts:
        seen.add(v.gate)
        if not v.ran:                  # never a catch, a pass, a record or a known miss
            rows.append((case.name, v.gate, _want(case, v.gate), "ERROR", False,
                         f"did not run to its verdict: {v.why}"))
            continue
        got = "FAIL" if v.failed else "PASS"
        want = case.expect.get(v.gate, RECORD)
        if want == RECORD:
            rows.append((case.name, v.gate, "-", got, None, v.why))
            continue
        met = (got == "PASS") if want is PASS else (got == "FAIL" and re.search(want, v.why) is not None)
        why = v.why
        known = KNOWN_MISSES.get((case.name, v.gate))
        if known:
            met, why = (None, f"known miss, {known}: {v.why}") if not met else \
                (False, f"known miss now met: drop {known} and its KNOWN_MISSES entry")
        rows.append((case.name, v.gate, _want(case, v.gate), got, met, why))
    rows += [(case.name, g, _want(case, g), "NOT RUN", False, "no verdict: the gate was not run")
             for g in case.expect if g not in seen]
    return rows


def run(cell: str, only=None) -> list:
    base = pathlib.Path("build") / cell
    taken, why = ({}, "--only: no twin") if only else twin.taken_rows(cell)
    print(f"[damage] {cell}: twin: {why}", flush=True)
    rows = []
    for case in plan(cell):
        if only and case.name not in only:
            continue
        work = base / "damage" / case.name
        t0 = time.monotonic()
        taken_here = {g: r for (c, g), r in taken.items() if c == case.name}
        try:
            if work.exists():
                shutil.rmtree(work)
            work.mkdir(parents=True)
        except OSError as e:
            case_rows = [(case.name, g, _want(case, g), "NOT RUN", False,
                          f"work folder {work} could not be made: {e}")
                         for g in case.expect if g not in taken_here] + list(taken_here.values())
            rows += case_rows
            print(f"[damage] {cell} {case.name}: MISSED, work folder {work} could not be made: {e}", flush=True)
            continue
        try:
            damaged, what = case.edit(base, work)
            if not pathlib.Path(damaged).is_file():
                raise FileNotFoundError(f"damaged view {damaged} missing after the edit")
            verdicts = run_gates(cell, case, base, damaged, work, taken_here)
        except (geo.DamageError, OSError) as e:
            what, verdicts = f"could not be made: {e}", []
        (work / "what.txt").write_text(what + "\n")
        case_rows = judge(case, verdicts, taken_here)
        rows += case_rows
        bad = [r for r in case_rows if r[4] is False]
        print(f"[damage] {cell} {case.name}: {what} -> "
              f"{'ok' if not bad else 'MISSED ' + ', '.join(r[1] for r in bad)} "
              f"({time.monotonic() - t0:.1f} s)", flush=True)
    return rows


def report(cell: str, rows: list) -> str:
    lines = [f"# {cell}: damaged copies and LVS tolerance cases (python3 -m tests.damage {cell})",
             f"{'case':28s} {'gate':12s} {'expect':6s} {'got':6s} {'met':4s} reason"]
    for name, gate, want, got, met, why in rows:
        mark = "MISS" if why.startswith("known miss,") else {True: "yes", False: "NO", None: "-"}[met]
        lines.append(f"{name:28s} {gate:12s} {want:6s} {got:6s} {mark:4s} {why}")
    missed = [r for r in rows if r[4] is False]
    lines.append("verdict: " + ("FAIL (no case ran)" if not rows else
                                f"FAIL ({len(missed)} expectations not met)" if missed else "PASS"))
    return "\n".join(lines) + "\n"


def base_views(cell: str) -> list:
    """The views of the cell every damage starts from (GDS, CDL, LEF, the
    extraction LVS reads and the one the arc check simulates, the Liberty)."""
    base = pathlib.Path("build") / cell
    return [base / f"{cell}.gds", base / f"{cell}.cdl", base / f"{cell}.lef",
            base / "ext" / f"{cell}.lvs.spice", base / "ext" / f"{cell}.pex.spice",
            base / f"{cell}__{CORNER}.lib"]


def need_base_views(cell: str) -> None:
    missing = [str(p) for p in base_views(cell) if not p.is_file()]
    if missing:
        raise FileNotFoundError(f"missing input {', '.join(missing)} (the cell's base views: make {cell})")
    for p in base_views(cell):
        need(p)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m tests.damage")
    ap.add_argument("cell")
    ap.add_argument("--only", action="append", help="run only this case (development)")
    a = ap.parse_args(argv)
    parse_name(a.cell)
    need_base_views(a.cell)
    unknown = sorted(set(a.only or ()) - {c.name for c in plan(a.cell)})
    if unknown:
        raise SystemExit(f"error: no case {', '.join(unknown)} in the plan of {a.cell}")
    out = pathlib.Path("build") / a.cell / "damage"
    if not a.only and (out / twin.ROWS).exists():
        (out / twin.ROWS).unlink()           # a type-1 twin never takes a stale run
    rows = run(a.cell, a.only)
    text_ = report(a.cell, rows)
    if not a.only:
        (out / "report.txt").write_text(text_)
        (out / twin.ROWS).write_text(json.dumps(rows, indent=0) + "\n")
    print(text_, end="")
    return 0 if rows and all(r[4] is not False for r in rows) else 1


if __name__ == "__main__":
    from afpg.cli import run as cli_run
    cli_run(main, kit=True)
