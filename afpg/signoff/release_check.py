"""The committed release tree against a fresh one (afpg.release --out build/release):
LEF and CDL equal to the letter, each Liberty figure within 1 % or 0.5 ps,
the Verilog equal to the model written from the committed typ Liberty, and
OpenSTA reading every Liberty file without an error or warning.

    python3 -m afpg.signoff.release_check [--committed lib] [--fresh build/release]
"""
import argparse
import difflib
import pathlib
import subprocess
import sys

from .. import tech, verilog
from ..charz import libcompare, libread
from ..release import LIBNAME
from ..spec import LIBRARY


def text_diff(a: pathlib.Path, b: pathlib.Path) -> list:
    if not a.exists():
        return [f"{a} missing"]
    d = difflib.unified_diff(a.read_text().splitlines(), b.read_text().splitlines(),
                             str(a), str(b), lineterm="", n=0)
    return list(d)[:20]


def verilog_from_liberty(committed: pathlib.Path) -> list:
    """The model of each library cell, written from the committed typ Liberty."""
    lib = libread.read(committed / "lib" / f"{LIBNAME}_typ_1p20V_25C.lib")
    return [verilog.model_text(s.name, lib) for s in LIBRARY]


def sta_reads(libs) -> list:
    script = "".join(f"read_liberty {p}\n" for p in libs)
    r = subprocess.run(["sta", "-exit", "-no_init"], input=script, text=True,
                       capture_output=True)
    bad = [l for l in (r.stdout + r.stderr).splitlines()
           if l.startswith(("Error", "Warning"))]
    return bad + ([f"sta exit {r.returncode}"] if r.returncode else [])


def check(committed: pathlib.Path, fresh: pathlib.Path) -> list:
    misses = []
    for view in (f"lef/{LIBNAME}.lef", f"cdl/{LIBNAME}.cdl"):
        misses += [f"{view}: {l}" for l in text_diff(committed / view, fresh / view)]
    libs = [committed / "lib" / f"{LIBNAME}_{c}.lib" for c in tech.CORNERS]
    for c, lib in zip(tech.CORNERS, libs):
        if not lib.exists():
            misses.append(f"{lib} missing")
            continue
        misses += [f"{lib.name}: {d}" for d in
                   libcompare.compare(lib, fresh / "lib" / lib.name)]
    v = committed / "verilog" / f"{LIBNAME}.v"
    models = verilog_from_liberty(committed)
    if not v.exists() or not all(m in v.read_text() for m in models):
        misses.append(f"{v}: not the model written from the committed typ Liberty")
    misses += [f"sta: {l}" for l in sta_reads([p for p in libs if p.exists()])]
    return misses


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m afpg.signoff.release_check")
    ap.add_argument("--committed", default="lib")
    ap.add_argument("--fresh", default="build/release")
    a = ap.parse_args(argv)
    misses = check(pathlib.Path(a.committed), pathlib.Path(a.fresh))
    for m in misses:
        print(f"[release] MISS {m}")
    print(f"[release] {'PASS' if not misses else f'FAIL ({len(misses)})'}: "
          f"{a.committed} against {a.fresh}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
