"""Kit DRC sign-off: the full KLayout deck (never --disable_extra_rules).

    python3 -m afpg.signoff.drc <cell>          -> build/<cell>/drc/
    python3 -m afpg.signoff.drc --gds X.gds --top T --out DIR

Counts <item> entries of the .lyrdb (the <categories> list names every rule
checked, violated or not). Zero items is the pass.
"""
import pathlib
import subprocess
import time
import xml.etree.ElementTree as ET
from .. import tech
from ..spec import parse_name


def count_items(lyrdb: pathlib.Path) -> tuple:
    """(number of violations, sorted {rule: count})."""
    root = ET.parse(lyrdb).getroot()
    rules = {}
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip().strip("'")
        rules[cat] = rules.get(cat, 0) + 1
    return sum(rules.values()), dict(sorted(rules.items()))


def run_drc(gds, topcell: str, run_dir) -> dict:
    """Run the kit deck on one GDS/top cell; returns count, rules, report, seconds."""
    gds, run_dir = pathlib.Path(gds).resolve(), pathlib.Path(run_dir)
    if not gds.exists():
        raise FileNotFoundError(f"no GDS {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    t0 = time.time()
    cmd = [tech.PYTHON_EXE, str(tech.KLAYOUT_DRC), f"--path={gds}", f"--topcell={topcell}",
           "--no_density", f"--run_dir={run_dir.resolve()}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"kit DRC wrote no .lyrdb (rc {p.returncode}); see {run_dir}/run_drc.log")
    n = 0
    rules = {}
    for db in dbs:
        k, r = count_items(db)
        n += k
        for name, c in r.items():
            rules[name] = rules.get(name, 0) + c
    return {"count": n, "rules": rules, "reports": [str(d) for d in dbs],
            "seconds": time.time() - t0}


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
