"""Damaged copies of a cell, each of which its check must catch.

Each damage is made on a copy under build/<cell>/damage/<name>/ (klayout.db
edits on the GDS, located from labels and connectivity; text edits on the LEF
and Liberty copies) and then handed to the check that exists to catch it:

| damage            | check(s)                                      |
|-------------------|-----------------------------------------------|
| m1_spacing        | kit DRC reports M1.b                          |
| contact_removed   | KLayout LVS mismatch                          |
| tree_cut          | KLayout LVS mismatch; extracted simulation    |
| input_clock_swap  | KLayout LVS mismatch; extracted simulation    |
| input_hold_swap   | KLayout LVS mismatch                          |
| lef_pin_moved     | lefcheck                                      |
| liberty_halved    | arc re-simulation (afpg.charz.arccheck)       |

A check "catches" a damage when it runs to its verdict and that verdict is a
failure; a check that crashes has not caught anything. Exit 1 if any damage
passes.

    python3 -m afpg.signoff.damage <cell> [--only NAME]
writes build/<cell>/damage/report.txt.
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import klayout.db as kdb

from ..spec import parse_name
from ..topology import build
from . import damage_geometry as geo
from . import lefcheck, lvs

CORNER = "typ_1p20V_25C"
ROOT = pathlib.Path(__file__).resolve().parents[2]     # the repository


# ---- checks -----------------------------------------------------------------
def kit_drc(gds: pathlib.Path, cell: str, run_dir: pathlib.Path) -> dict:
    """Kit KLayout DRC as the sign-off stage runs it: {rule: count}."""
    from .drc import run_drc
    return run_drc(gds, cell, run_dir)["rules"]


def _run(cmd, cwd=None, env=None):
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=cwd, env=env,
                       stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout + r.stderr


def _extract_and_simulate(cell: str, gds: pathlib.Path, work: pathlib.Path):
    """Extract a GDS (afpg.extract) and run the functional bench on it in a
    folder of its own: ("PASS"/"FAIL ..."/None, note)."""
    ext = work / "ext"
    rc, out = _run([sys.executable, "-m", "afpg.extract", cell, "--gds", str(gds.resolve()),
                    "--out", str(ext.resolve())], cwd=ROOT)
    (work / "extract.out").write_text(out)
    nets = sorted(ext.glob("*.pex.spice"))
    if rc != 0 or not nets:
        return None, f"extraction failed (exit {rc}), see {work / 'extract.out'}"
    # The bench writes under ./build/<cell>/char/: run it from this folder so
    # the real cell's results are never overwritten.
    sim = work / "sim"
    sim.mkdir(exist_ok=True)
    env = dict(os.environ, PYTHONPATH=str(ROOT), PDK="ihp-sg13g2")
    rc, out = _run([sys.executable, "-m", "afpg.charz.functional", cell, "--corner", CORNER,
                    "--netlist", str(nets[0].resolve()), "--no-verilog"], cwd=sim, env=env)
    (work / "functional.out").write_text(out)
    m = re.search(r"functional \S+: (PASS|FAIL.*)", out)
    if not m:
        return None, f"bench gave no verdict (exit {rc}), see {work / 'functional.out'}"
    return m.group(1), f"bench: {m.group(1)}"


_control = {}


def extracted_sim(cell: str, gds: pathlib.Path, work: pathlib.Path):
    """(caught, note): the damaged copy fails the bench that the undamaged
    cell, extracted and simulated the same way, passes (the control)."""
    if cell not in _control:
        cw = pathlib.Path("build") / cell / "damage" / "control"
        if cw.exists():
            shutil.rmtree(cw)
        cw.mkdir(parents=True)
        _control[cell] = _extract_and_simulate(cell, pathlib.Path("build") / cell / f"{cell}.gds", cw)
    verdict, note = _control[cell]
    if verdict != "PASS":
        return False, f"control (undamaged cell) does not pass the same bench: {note}"
    verdict, note = _extract_and_simulate(cell, gds, work)
    return bool(verdict) and verdict.startswith("FAIL"), note


def lvs_check(cell, gds, work):
    cdl = lvs.write_schematic(cell, work / f"{cell}.cdl")
    r = lvs.run_klayout(gds, cdl, cell, work / "lvs")
    if not (work / "lvs" / f"{gds.stem}.log").exists():
        return False, "LVS did not run: " + "; ".join(r.reasons)
    return not r.passed, ("; ".join(r.reasons[:3]) if not r.passed else "LVS passed")


# ---- damages ------------------------------------------------------------------
def _gds_copy(cell, src, work, edit):
    ly = kdb.Layout()
    ly.read(str(src))
    what = edit(ly, ly.cell(cell))
    out = work / f"{cell}.gds"
    ly.write(str(out))
    return out, what


def damage_m1_spacing(cell, base, work):
    gds, what = _gds_copy(cell, base / f"{cell}.gds", work, geo.m1_spacing)
    rules = kit_drc(gds, cell, work / "drc")
    n_b = rules.get("M1.b", 0)
    return what, [("kit DRC (M1.b)", n_b > 0, f"{sum(rules.values())} violations, {n_b} M1.b")]


def damage_contact_removed(cell, base, work):
    inp = build(parse_name(cell)).inputs[0]
    gds, what = _gds_copy(cell, base / f"{cell}.gds", work,
                          lambda ly, c: geo.contact_removed(ly, c, inp))
    return what, [("KLayout LVS", *lvs_check(cell, gds, work))]


def damage_tree_cut(cell, base, work):
    a, b = build(parse_name(cell)).inputs[:2]                  # MT1 and MT2
    gds, what = _gds_copy(cell, base / f"{cell}.gds", work,
                          lambda ly, c: geo.tree_cut(ly, c, a, b))
    return what, [("KLayout LVS", *lvs_check(cell, gds, work)),
                  ("extracted simulation", *extracted_sim(cell, gds, work))]


def _swap_input_with(cell, base, work, clock_index, checks):
    top = build(parse_name(cell))
    a, ck = top.inputs[0], top.clocks[clock_index]
    gds, what = _gds_copy(cell, base / f"{cell}.gds", work,
                          lambda ly, c: geo.swap_labels(ly, c, a, ck))
    results = [("KLayout LVS", *lvs_check(cell, gds, work))]
    if "sim" in checks:
        results.append(("extracted simulation", *extracted_sim(cell, gds, work)))
    return what, results


def damage_input_clock_swap(cell, base, work):
    # A1 <-> the evaluate clock PH3N (its rising edge starts evaluation; it is
    # the related pin of the Liberty arcs): LVS and the extracted run catch it.
    return _swap_input_with(cell, base, work, 0, ("lvs", "sim"))


def damage_input_hold_swap(cell, base, work):
    # A1 <-> the hold clock PH34 still computes NAND at nominal timing (only the
    # T1 race returns), so only LVS is asked here; the skewed-phase bench that
    # would show it in simulation is UNMET row 5.
    return _swap_input_with(cell, base, work, 2, ("lvs",))


def move_lef_pin(text: str, cell: str, pin: str, dx: float) -> str:
    """Shift the first RECT of `pin` in MACRO `cell` by dx um."""
    block = lefcheck.extract_macro(text, cell)
    m = re.search(rf"(?ms)^\s*PIN {re.escape(pin)}\s*$.*?^(\s*RECT\s+)([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", block)
    if not m:
        raise geo.DamageError(f"no RECT for pin {pin} in LEF")
    x1, y1, x2, y2 = (float(m.group(i)) for i in range(2, 6))
    new = f"{m.group(1)}{x1 + dx:g} {y1:g} {x2 + dx:g} {y2:g}"
    moved = block[:m.start(1)] + new + block[m.end(5):]
    return text.replace(block, moved)


def damage_lef_pin_moved(cell, base, work):
    pin = build(parse_name(cell)).inputs[0]
    out = work / f"{cell}.lef"
    out.write_text(move_lef_pin((base / f"{cell}.lef").read_text(), cell, pin, 1.0))
    bad = lefcheck.check(base / f"{cell}.gds", out, cell)
    return f"LEF pin {pin} first RECT moved +1 um in x", \
        [("lefcheck", bool(bad), "; ".join(bad[:2]) or "lefcheck passed")]


def halve_table(text: str, pin: str, related: str, table: str) -> str:
    """Halve every number of `table` in the timing() of `pin` related to `related`."""
    pm = re.search(rf'pin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*{{', text)
    if not pm:
        raise geo.DamageError(f"no pin({pin}) in Liberty")
    for tm in re.finditer(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', text[pm.end():]):
        start = pm.end() + tm.end()
        vm = re.compile(rf'{table}\s*\([^)]*\)\s*{{.*?values\s*\((.*?)\)\s*;', re.S).search(text, start)
        nm = re.compile(r"\btiming\s*\(").search(text, start)       # the next timing group
        if vm and (nm is None or vm.start() < nm.start()):
            vals = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda n: f"{float(n.group(0)) / 2:g}", vm.group(1))
            return text[:vm.start(1)] + vals + text[vm.end(1):]
    raise geo.DamageError(f"no {table} of {pin} related to {related} in Liberty")


def damage_liberty_halved(cell, base, work):
    top = build(parse_name(cell))
    src = base / f"{cell}__{CORNER}.lib"
    out = work / src.name
    out.write_text(halve_table(src.read_text(), top.output, top.clocks[0], "cell_fall"))
    what = f"Liberty {top.output} cell_fall related to {top.clocks[0]} halved"

    def arccheck(lib, name):
        rc, txt = _run([sys.executable, "-m", "afpg.charz.arccheck", cell, "--lib", str(lib.resolve())],
                       cwd=ROOT)
        (work / name).write_text(txt)
        last = txt.strip().splitlines()[-1] if txt.strip() else f"exit {rc}"
        return rc, "Traceback" in txt, last

    rc, crashed, last = arccheck(src, "arccheck_control.out")   # the undamaged Liberty must pass
    if rc != 0 or crashed:
        return what, [("arc re-simulation", False, f"control (undamaged Liberty) fails: {last}")]
    rc, crashed, last = arccheck(out, "arccheck.out")
    return what, [("arc re-simulation", rc != 0 and not crashed, ("crashed: " if crashed else "") + last)]


DAMAGES = {
    "m1_spacing": damage_m1_spacing,
    "contact_removed": damage_contact_removed,
    "tree_cut": damage_tree_cut,
    "input_clock_swap": damage_input_clock_swap,
    "input_hold_swap": damage_input_hold_swap,
    "lef_pin_moved": damage_lef_pin_moved,
    "liberty_halved": damage_liberty_halved,
}


def run(cell: str, names) -> list:
    """Rows (damage, check, caught, note, seconds)."""
    base = pathlib.Path("build") / cell
    rows = []
    for name in names:
        work = base / "damage" / name
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        t0 = time.monotonic()
        try:
            what, results = DAMAGES[name](cell, base, work)
        except (geo.DamageError, FileNotFoundError, RuntimeError, ValueError) as e:
            what, results = f"could not be made: {e}", [("-", False, "damage not made")]
        dt = time.monotonic() - t0
        (work / "what.txt").write_text(what + "\n")
        for check, caught, note in results:
            rows.append((name, check, caught, note, dt))
        print(f"[damage] {name}: {what} ({dt:.1f} s)", flush=True)
    return rows


# The mission's planted faults, also run on cells beyond the central one.
PLANTED = ("input_clock_swap", "tree_cut")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="damaged copies, each caught by its check")
    ap.add_argument("cell")
    ap.add_argument("--only", choices=sorted(DAMAGES), action="append")
    ap.add_argument("--planted", action="store_true", help=f"only {', '.join(PLANTED)}")
    a = ap.parse_args(argv)
    parse_name(a.cell)
    names = a.only or (list(PLANTED) if a.planted else list(DAMAGES))
    rows = run(a.cell, names)
    lines = [f"{'damage':18s} {'check':22s} caught  note"]
    lines += [f"{d:18s} {c:22s} {'yes' if ok else 'NO ':3s}     {n}" for d, c, ok, n, _ in rows]
    missed = [r for r in rows if not r[2]]
    lines.append(f"verdict: {'PASS' if not missed else f'FAIL ({len(missed)} not caught)'}")
    out = pathlib.Path("build") / a.cell / "damage" / ("planted.txt" if a.planted else "report.txt")
    if not a.only:
        out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if not missed else 1


if __name__ == "__main__":
    from ..cli import run as cli_run
    cli_run(main, kit=True)
