"""The committed release tree against a fresh one (afpg.release --out build/release):
LEF and CDL equal to the letter, each Liberty figure within 1 % or 0.5 ps
with every cell, group, attribute and table on both sides, each tree's
Verilog equal to the models written from its own typ Liberty, the fresh GDS
holding every cell, and OpenSTA reading every Liberty file to its end
without an error or warning.

    python3 -m afpg.signoff.release_check [--committed lib] [--fresh build/release]

A view that is missing, empty or does not read is a MISS naming it, and the
check goes on to the next view; OpenSTA off PATH, crashed or cut short is a
MISS naming it. A LEF, CDL or Verilog difference names the cells it lies in.
Every view compared prints a line: ok, or its MISS lines. Exit 1 on any MISS.
"""
import argparse
import difflib
import pathlib
import re
import shutil
import subprocess

from .. import tech, verilog
from ..charz import libcompare, libread
from ..inputs import InputError, need, read_gds
from ..liberty import library_name
from ..release import LIBNAME
from ..spec import LIBRARY


# the line that opens a cell: LEF MACRO, CDL comment or .SUBCKT, Verilog comment or module
CELL_LINE = re.compile(r"^(?:MACRO|\.SUBCKT|\*|//|module) (\w+)")


def _cells_at(lines: list) -> list:
    """For each line, the library cell it lies in (None before the first)."""
    names, out, cell = {s.name for s in LIBRARY}, [], None
    for line in lines:
        m = CELL_LINE.match(line)
        if m and m.group(1) in names:
            cell = m.group(1)
        out.append(cell)
    return out


def differing_cells(ta: list, tb: list) -> list:
    """The cells (in file order; 'the header' for lines before any cell) whose
    lines differ between two texts split into lines."""
    ca, cb = _cells_at(ta), _cells_at(tb)
    found = []
    for op, i1, i2, j1, j2 in difflib.SequenceMatcher(None, ta, tb, autojunk=False).get_opcodes():
        if op == "equal":
            continue
        for cell in ca[i1:i2] + cb[j1:j2]:
            name = cell or "the header"
            if name not in found:
                found.append(name)
    return found


def text_diff(a: pathlib.Path, b: pathlib.Path) -> list:
    ta, tb = need(a).read_text().splitlines(), need(b).read_text().splitlines()
    d = list(difflib.unified_diff(ta, tb, str(a), str(b), lineterm="", n=0))
    if not d:
        return []
    return [f"{a} and {b} differ in {', '.join(differing_cells(ta, tb))}"] + d[2:20]


def lib_paths(tree: pathlib.Path) -> list:
    return [tree / "lib" / f"{library_name(c)}.lib" for c in tech.CORNERS]


def verilog_check(tree: pathlib.Path) -> list:
    """The tree's Verilog must be the models written from its own typ Liberty."""
    typ = tree / "lib" / f"{library_name('typ_1p20V_25C')}.lib"
    v = need(tree / "verilog" / f"{LIBNAME}.v")
    lib = libread.read(need(typ))
    want = verilog.library_text([verilog.model_text(s.name, lib) for s in LIBRARY])
    have = v.read_text()
    if have != want:
        cells = differing_cells(have.splitlines(), want.splitlines())
        return [f"{v}: not the models written from {typ}, in {', '.join(cells)}"]
    return []


def gds_check(tree: pathlib.Path) -> list:
    path = tree / "gds" / f"{LIBNAME}.gds"
    ly = read_gds(path)
    return [f"{path}: no cell {s.name}" for s in LIBRARY if ly.cell(s.name) is None]


DONE = "afpg release_check: read"


def sta_reads(libs) -> list:
    """OpenSTA reads each file (one session per tree: the two trees' libraries
    share names): an Error or Warning line, a file it never reached (a crash
    or a kill) or a non-zero exit is a miss."""
    if not libs:
        return []
    if shutil.which("sta") is None:
        return ["OpenSTA (sta) not on PATH: the Liberty files were not read"]
    script = "".join(f"read_liberty {p}\nputs \"{DONE} {p}\"\n" for p in libs)
    try:
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit"], input=script, text=True,
                           capture_output=True)
    except OSError as e:
        return [f"OpenSTA (sta) did not start: {e}"]
    out = (r.stdout + r.stderr).splitlines()
    bad = [l for l in out if l.startswith(("Error", "Warning"))]
    unread = [str(p) for p in libs if f"{DONE} {p}" not in out]
    if unread:
        bad.append(f"stopped before it had read {', '.join(unread)} (exit {r.returncode})")
    elif r.returncode:
        bad.append(f"exit {r.returncode}")
    return bad


def judge(committed: pathlib.Path, fresh: pathlib.Path) -> list:
    """(view compared, its misses) for every view, in order."""
    judged = []

    def view(what, fn, *args, tree=None):
        """Misses of one view; one that cannot be read is a miss naming it."""
        try:
            found = fn(*args)
        except (FileNotFoundError, InputError) as e:
            found = [str(e)]
        judged.append((what + (f" of {tree}" if tree else ""), [f"{what}: {m}" for m in found]))

    for v in (f"lef/{LIBNAME}.lef", f"cdl/{LIBNAME}.cdl"):
        view(v, text_diff, committed / v, fresh / v)
    for a, b in zip(lib_paths(committed), lib_paths(fresh)):
        view(f"lib/{a.name}", lambda: [f"{a} against {b}: {d}" for d in libcompare.compare(a, b)])
    for tree in (committed, fresh):
        view(f"verilog/{LIBNAME}.v", verilog_check, tree, tree=tree)
    view(f"gds/{LIBNAME}.gds", gds_check, fresh, tree=fresh)
    for tree in (committed, fresh):
        view("sta", sta_reads, [p.resolve() for p in lib_paths(tree) if p.is_file()], tree=tree)
    return judged


def check(committed: pathlib.Path, fresh: pathlib.Path) -> list:
    return [m for _, found in judge(committed, fresh) for m in found]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m afpg.signoff.release_check")
    ap.add_argument("--committed", default="lib")
    ap.add_argument("--fresh", default="build/release")
    a = ap.parse_args(argv)
    absent = [t for t in (a.committed, a.fresh) if not pathlib.Path(t).is_dir()]
    if absent:
        raise FileNotFoundError(f"missing input {' and '.join(absent)} (a release tree: "
                                f"python3 -m afpg.release --out DIR)")
    judged = judge(pathlib.Path(a.committed), pathlib.Path(a.fresh))
    misses = [m for _, found in judged for m in found]
    for what, found in judged:
        for m in found:
            print(f"[release] MISS {m}")
        if not found:
            print(f"[release] ok {what}")
    print(f"[release] {'PASS' if not misses else f'FAIL ({len(misses)})'}: "
          f"{a.committed} against {a.fresh}")
    return 1 if misses else 0


if __name__ == "__main__":
    from ..cli import run
    run(main)
