"""The committed release tree against a fresh one (afpg.release --out build/release),
and each tree's Liberty against what the cells were characterized and
re-simulated to: LEF and CDL equal to the letter, each Liberty figure
within 1 % or 0.5 ps with every cell, group, attribute and table on both
sides, each tree's Verilog equal to the models written from its own typ
Liberty, the fresh GDS holding every cell, and OpenSTA reading every
Liberty file to its end without an error or warning.

Both trees come from the same release code, so a fault there agrees with
itself. Each tree's Liberty is therefore also read apart from afpg.release
against the cells' own views in BUILD (build/<cell>/<cell>__<corner>.lib):
the library header against each view's, each cell group against its view's
within the same 1 % or 0.5 ps, and no cell twice or beside the library's.
And each cell's evaluation arc in each tree's table, interpolated at the
slew and load the cell's arc check simulated (its record, afpg.charz.arccheck),
must lie within that check's 5 % or 2 ps of the simulated delay. The cells'
views come from one Liberty writer too, so each tree's timing tables and pin
capacitances are also held to the audit (afpg.audit.check: its own deck and
measurements, on the extracted netlist): every cell_rise, cell_fall,
rise_transition and fall_transition at the five points it simulated within
5 % or 2 ps, every pin's capacitances within 5 % or 0.1 fF.
The Verilog is likewise held to its tree's typ Liberty apart from
afpg.verilog: each model run in Icarus, its delays measured against the
tables and the conventional models' windows tried just inside and outside,
its $setuphold lines read against the constraint tables
(afpg.signoff.verilog_timing).

    python3 -m afpg.signoff.release_check [--committed lib] [--fresh build/release] [--build build]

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
from ..audit import check as audit
from ..charz import arccheck, libcompare, libread
from ..charz.stimulus import eval_clock
from ..inputs import InputError, need, read_gds
from ..liberty import cell_lib_path, library_name
from ..release import LIBNAME
from ..spec import LIBRARY
from ..topology import build as topology
from . import verilog_timing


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


def _header(lib):
    """The library group without its cells."""
    return libread.Group(lib.kind, lib.args, lib.attrs, [g for g in lib.groups if g.kind != "cell"],
                         lib.where)


def views_check(path: pathlib.Path, corner: str, build: pathlib.Path) -> list:
    """The released Liberty at `path` against each cell's characterized view."""
    lib = libread.read(need(path))
    tol = libcompare.tolerances(lib)
    names = [c.args[0] if c.args else "" for c in lib.find("cell")]
    want = [s.name for s in LIBRARY]
    misses = [f"{path}: cell {n} {names.count(n)} times" for n in dict.fromkeys(names)
              if names.count(n) > 1]
    misses += [f"{path}: cell {n} is not a library cell" for n in dict.fromkeys(names) if n not in want]
    for name in want:
        vpath = cell_lib_path(name, corner, build)
        view = libread.read(need(vpath, f"the characterized view of {name}"))
        sides = ("released", "characterized")
        diffs = libcompare.compare_groups(_header(lib), _header(view), "library", [], tol, sides=sides)
        if view.args != lib.args:
            diffs.append(f"library name {lib.args} released, {view.args} characterized")
        mine, theirs = lib.find("cell", name), view.find("cell", name)
        if len(theirs) != 1:
            raise InputError(f"{vpath}: {len(theirs)} cell({name}) groups, want one")
        if not mine:
            diffs.append(f"no cell({name})")
        elif len(mine) == 1:
            libcompare.compare_groups(mine[0], theirs[0], f"cell({name})", diffs, tol, sides=sides)
        misses += [f"{path} against {vpath}: {d}" for d in diffs]
    return misses


def resim_check(path: pathlib.Path, corner: str, build: pathlib.Path) -> list:
    """Each cell's evaluation arc in the released Liberty at `path` against
    the delay its arc check simulated (afpg.charz.arccheck's record)."""
    lib = libread.read(need(path))
    misses = []
    for s in LIBRARY:
        rec = arccheck.read_record(s.name, corner, build)
        tab = arccheck.arc_table(lib, path, s.name, topology(s).output, eval_clock(s))
        ok, line = arccheck.verdict(rec, tab)
        if not ok:
            misses.append(f"{path}: {line}")
    return misses


def audit_check(path: pathlib.Path, corner: str, build: pathlib.Path) -> list:
    """Each cell's timing tables and pin capacitances in the released Liberty
    at `path` against the figures its audit simulated (afpg.audit.check's
    record), apart from the characterization that wrote the views."""
    lib = libread.read(need(path))
    return [m for s in LIBRARY
            for m in audit.judge(lib, path, s.name, audit.read_record(s.name, corner, build))]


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


def judge(committed: pathlib.Path, fresh: pathlib.Path, build=pathlib.Path("build")) -> list:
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
        for corner, p in zip(tech.CORNERS, lib_paths(tree)):
            view(f"lib/{p.name} against the cells' views", views_check, p, corner, build, tree=tree)
            view(f"lib/{p.name} against the arc re-simulations", resim_check, p, corner, build,
                 tree=tree)
            view(f"lib/{p.name} against the audit's simulations", audit_check, p, corner, build,
                 tree=tree)
    for tree in (committed, fresh):
        view(f"verilog/{LIBNAME}.v", verilog_check, tree, tree=tree)
        view(f"verilog/{LIBNAME}.v timing in Icarus", verilog_timing.judge, tree, tree=tree)
    view(f"gds/{LIBNAME}.gds", gds_check, fresh, tree=fresh)
    for tree in (committed, fresh):
        view("sta", sta_reads, [p.resolve() for p in lib_paths(tree) if p.is_file()], tree=tree)
    return judged


def check(committed: pathlib.Path, fresh: pathlib.Path, build=pathlib.Path("build")) -> list:
    return [m for _, found in judge(committed, fresh, build) for m in found]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m afpg.signoff.release_check")
    ap.add_argument("--committed", default="lib")
    ap.add_argument("--fresh", default="build/release")
    ap.add_argument("--build", default="build", help="the cells' build views (build/<cell>/)")
    a = ap.parse_args(argv)
    absent = [t for t in (a.committed, a.fresh) if not pathlib.Path(t).is_dir()]
    if absent:
        raise FileNotFoundError(f"missing input {' and '.join(absent)} (a release tree: "
                                f"python3 -m afpg.release --out DIR)")
    if not pathlib.Path(a.build).is_dir():
        raise FileNotFoundError(f"missing input {a.build} (the cells' views: make the cells first)")
    judged = judge(pathlib.Path(a.committed), pathlib.Path(a.fresh), pathlib.Path(a.build))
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
