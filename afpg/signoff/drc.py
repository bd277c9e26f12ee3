"""Kit DRC sign-off: the full KLayout deck (never --disable_extra_rules).

    python3 -m afpg.signoff.drc <cell>          -> build/<cell>/drc/
    python3 -m afpg.signoff.drc --gds X.gds --top T --out DIR

A cell with nothing drawn, or a library cell short of its topology's
transistors, is refused before the deck runs (afpg.signoff.drawn): a count of
zero on it says nothing. A run counts only when it is whole: the runner
printed its closing summary, each runset it runs with --no_density (RUNSETS)
logged its completion, its one .lyrdb holds the rule list (<categories>,
every rule checked, violated or not) and the <items> section, every item
names a rule of that list, and the runner's exit status agrees with the count
(0 when clean, 1 on violations).
Anything else is an InputError naming what is missing, never a zero. The
count of <item> entries is the verdict: zero items is the pass.
"""
import pathlib
import re
import subprocess
import time
import xml.etree.ElementTree as ET
from .. import tech
from . import drawn
from ..inputs import InputError, need, read_gds
from ..spec import parse_name

# The kit runner's runsets with --no_density (its defaults), each with a log
# <gds>_<top>_<runset>.log that ends in "KLayout DRC run for ... completed in".
RUNSETS = ("main", "sg13g2_maximal")
RUNNER_DONE = "Total DRC Run time"          # the runner's last line, after the merge
RUNSET_DONE = re.compile(r"KLayout DRC run for .* completed in")


def count_items(lyrdb: pathlib.Path) -> tuple:
    """(number of violations, sorted {rule: count}) of one whole .lyrdb."""
    lyrdb = need(lyrdb)
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as e:
        raise InputError(f"{lyrdb}: not a whole report database ({e})") from None
    if root.tag != "report-database":
        raise InputError(f"{lyrdb}: <{root.tag}> is not a report-database")
    cats = root.find("categories")
    known = {c.findtext("name", "").strip() for c in (cats if cats is not None else [])}
    if not known - {""}:
        raise InputError(f"{lyrdb}: no rule list (<categories> missing or empty)")
    items = root.find("items")
    if items is None:
        raise InputError(f"{lyrdb}: no <items> section")
    rules = {}
    for k, it in enumerate(items):
        cat = (it.findtext("category") or "").strip().strip("'")
        if it.tag != "item" or cat not in known:
            raise InputError(f"{lyrdb}: item {k + 1} (<{it.tag}>, category {cat!r}) "
                             f"names no rule of the rule list")
        rules[cat] = rules.get(cat, 0) + 1
    return sum(rules.values()), dict(sorted(rules.items()))


def read_run(run_dir: pathlib.Path, rc: int, runner_out: str) -> dict:
    """Count and rules of a finished run, held to the runner's exit status."""
    last = next((l for l in reversed(runner_out.splitlines()) if l.strip()), "no output")
    if RUNNER_DONE not in runner_out:
        raise InputError(f"kit DRC runner did not finish (exit {rc}; last line: {last.strip()[:160]}); "
                         f"see {run_dir}/run_drc.log")
    for rs in RUNSETS:
        logs = sorted(run_dir.glob(f"*_{rs}.log"))
        if not logs:
            raise InputError(f"kit DRC runset {rs} wrote no log in {run_dir}: it did not run")
        if not RUNSET_DONE.search(logs[0].read_text(errors="replace")):
            raise InputError(f"{logs[0]}: runset {rs} has no completion line: it did not finish")
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if len(dbs) != 1:
        raise InputError(f"kit DRC left {len(dbs)} .lyrdb reports in {run_dir}, not one merged report")
    n, rules = count_items(dbs[0])
    if rc not in (0, 1) or (rc == 1) != (n > 0):
        raise InputError(f"kit DRC runner exit {rc} disagrees with its report {dbs[0]} ({n} violations)")
    return {"count": n, "rules": rules, "reports": [str(dbs[0])]}


def run_drc(gds, topcell: str, run_dir) -> dict:
    """Run the kit deck on one GDS/top cell; returns count, rules, report, seconds."""
    gds, run_dir = pathlib.Path(gds).resolve(), pathlib.Path(run_dir)
    # a missing, empty or unreadable GDS, or a cell with nothing to check, named
    drawn.require(read_gds(gds, topcell), topcell, gds)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.lyrdb"), *run_dir.glob("*.log")]:
        old.unlink()
    t0 = time.time()
    cmd = [tech.PYTHON_EXE, str(tech.KLAYOUT_DRC), f"--path={gds}", f"--topcell={topcell}",
           "--no_density", f"--run_dir={run_dir.resolve()}"]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise FileNotFoundError(f"missing tool: the kit DRC runner's Python {tech.PYTHON_EXE}") from None
    (run_dir / "run_drc.log").write_text(p.stdout + p.stderr)
    return read_run(run_dir, p.returncode, p.stdout + p.stderr) | {"seconds": time.time() - t0}


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m afpg.signoff.drc")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--gds")
    ap.add_argument("--top")
    ap.add_argument("--out")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    if a.gds:
        top = a.top or a.cell or pathlib.Path(a.gds).stem
        out = a.out or str(pathlib.Path(a.gds).parent / "drc")
        gds = a.gds
    elif a.cell:
        parse_name(a.cell)
        top, gds = a.cell, f"{a.build}/{a.cell}/{a.cell}.gds"
        out = a.out or f"{a.build}/{a.cell}/drc"
    else:
        ap.error("give a cell name or --gds")
    r = run_drc(gds, top, out)
    detail = ", ".join(f"{k}:{v}" for k, v in r["rules"].items()) or "clean"
    print(f"drc {top}: {r['count']} violations ({detail}), {r['seconds']:.0f} s")
    return 0 if r["count"] == 0 else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
