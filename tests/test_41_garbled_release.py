"""Level 4: the release and report gates on missing or garbled input. Each
view of the committed or the fresh release tree removed, emptied, truncated,
a cell dropped, a line no reader knows added; OpenSTA off PATH or killed
part-way; a release writer short of a cell's view; a committed report
garbled; the conventional report's inputs garbled; each stage run before its
inputs exist. Every one must fail naming what is missing, on copies in
tmp_path (the build is only read)."""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from afpg import conventional_report, liberty, release, report, verilog
from afpg.audit import check as audit_check
from afpg.charz import arccheck, libcompare, libread
from afpg.inputs import InputError
from afpg.signoff import release_check
from afpg.spec import LIBRARY
from conftest import ROOT, make
from planted import patched_copy
from tools import garble, killed_mark, killing, path_without, stage

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
VIEWS = {"lef": "lef/afpg_stdcell.lef", "cdl": "cdl/afpg_stdcell.cdl",
         "lib_typ": "lib/afpg_stdcell_typ_1p20V_25C.lib",
         "lib_slow": "lib/afpg_stdcell_slow_1p08V_125C.lib", "verilog": "verilog/afpg_stdcell.v"}
HOWS = ("removed", "emptied", "truncated", "unparsable")
CONVENTIONAL = [s.name for s in LIBRARY if s.version == "c4"]


@pytest.fixture(scope="module")
def fresh_tree():
    # the arc checks' and the audits' records too: the release check holds each tree to them
    make("build/release/release.stamp", *[f"build/{s.name}/{g}_{k}.ok" for s in LIBRARY for k in CORNERS
                                          for g in ("arc", "audit")])
    return ROOT / "build" / "release"


@pytest.fixture
def trees(tmp_path, fresh_tree):
    c, f = tmp_path / "committed", tmp_path / "fresh"
    shutil.copytree(ROOT / "lib", c)
    shutil.copytree(fresh_tree, f, ignore=shutil.ignore_patterns("release.stamp"))
    return c, f


def names(misses, path) -> bool:
    return any(str(path) in m for m in misses)


# -- the Liberty reader and comparison ---------------------------------------

@pytest.mark.parametrize("how,said", [("emptied", "empty"), ("truncated", "(truncated"),
                                      ("unparsable", ":2: expected an attribute or group name")])
def test_libread_names_file_and_line(tmp_path, how, said):
    p = tmp_path / "a.lib"
    shutil.copy(ROOT / "lib" / VIEWS["lib_typ"], p)
    garble(p, how)
    with pytest.raises(InputError, match=re.escape(str(p))) as e:
        libread.read(p)
    assert said in str(e.value), e.value


def _drop_cell(text: str, cell: str) -> str:
    return re.sub(r"^  cell \(%s\) \{.*?^  \}\n" % cell, "", text, count=1, flags=re.S | re.M)


@pytest.mark.parametrize("edit", ["one cell", "every cell", "a table", "an attribute", "voltage_map"])
@pytest.mark.parametrize("side", ["committed", "fresh"])
def test_libcompare_names_what_one_side_lacks(tmp_path, edit, side):
    good = (ROOT / "lib" / VIEWS["lib_typ"]).read_text()
    cells = [c.args[0] for c in libread.parse(good).find("cell")]
    if edit == "one cell":
        bad, want = _drop_cell(good, cells[-1]), f"cell({cells[-1]}) missing in {side}"
    elif edit == "every cell":
        bad, want = good[:good.index("\n  cell (") + 1] + "}\n", f"cell({cells[0]}) missing in {side}"
    elif edit == "a table":
        m = re.search(r"\n( +)fall_transition \(.*?\n\1\}", good, re.S)
        bad, want = good[:m.start()] + good[m.end():], f"group fall_transition(afpg_delay_3x3) missing in {side}"
    elif edit == "an attribute":
        bad, want = good.replace("    area :", "    // area :", 1), f"attribute area missing in {side}"
    else:
        bad, want = good.replace("  voltage_map (VSS, 0);\n", ""), "attribute voltage_map 2 times" \
            if side == "fresh" else "attribute voltage_map 1 times"
    (tmp_path / "good.lib").write_text(good)
    (tmp_path / "bad.lib").write_text(bad)
    a, b = ("bad.lib", "good.lib") if side == "committed" else ("good.lib", "bad.lib")
    diffs = libcompare.compare(tmp_path / a, tmp_path / b)
    assert any(want in d for d in diffs), diffs
    if edit == "every cell":
        assert len([d for d in diffs if "missing in" in d]) == len(cells), diffs


# -- the release check ---------------------------------------------------------

def test_release_check_control(trees):
    assert release_check.check(*trees) == []


# each view with each garbling, on the committed and the fresh tree in turn
# (every view and every garbling meets both trees)
GARBLED = [(("committed", "fresh")[(i + j) % 2], view, how)
           for i, view in enumerate(VIEWS) for j, how in enumerate(HOWS)]


@pytest.mark.parametrize("side,view,how", GARBLED)
def test_release_check_garbled_view(trees, side, view, how):
    path = trees[side == "fresh"] / VIEWS[view]
    garble(path, how)
    misses = release_check.check(*trees)
    assert names(misses, path), misses


def _drop(path, pattern):
    text = path.read_text()
    m = re.search(pattern, text, re.S | re.M)
    assert m, pattern
    path.write_text(text[:m.start()] + text[m.end():])


LAST = LIBRARY[-1].name
DROPS = {"lib_typ": r"^  cell \(%s\) \{.*?^  \}\n" % LAST,
         "lib_slow": r"^  cell \(%s\) \{.*?^  \}\n" % LAST,
         "lef": r"^MACRO %s$.*?^END %s\n" % (LAST, LAST),
         "cdl": r"^\* %s:.*?^\.ENDS\n" % LAST,
         "verilog": r"^// %s:.*?`endcelldefine\n" % LAST}


@pytest.mark.parametrize("side,view", [(("committed", "fresh")[i % 2], v) for i, v in enumerate(DROPS)])
def test_release_check_cell_dropped(trees, side, view):
    path = trees[side == "fresh"] / VIEWS[view]
    _drop(path, DROPS[view])
    misses = release_check.check(*trees)
    assert names(misses, path) or any(LAST in m for m in misses), misses


@pytest.mark.parametrize("how", ["truncated", "no cell"])
def test_release_check_fresh_gds(trees, how):
    path = trees[1] / "gds" / "afpg_stdcell.gds"
    if how == "no cell":
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(path))
        ly.delete_cell(ly.cell(LAST).cell_index())
        ly.write(str(path))
    else:
        garble(path, how)
    misses = release_check.check(*trees)
    assert names(misses, path), misses


# -- one view of one cell changed, every other view compared and passing --------

ONE = LIBRARY[3].name          # a cell in the middle of every view


def _change_in_cell(path, opens, pattern, fn):
    """Replace the first match of `pattern` after the line that opens ONE
    (group 1, a number, through fn); the only change to the file."""
    text = path.read_text()
    start = text.index(opens)
    m = re.compile(pattern).search(text, start)
    new = fn(m.group(1))
    assert new != m.group(1)
    path.write_text(text[:m.start(1)] + new + text[m.end(1):])
    return float(m.group(1))


def _lib_entry(table, change):
    """The first entry of one table of ONE's output pin, changed by `change`."""
    def edit(path):
        pattern = table + r" \(afpg_delay_3x3\) \{\n +values \( \\\n +\"([0-9.]+),"
        return _change_in_cell(path, f"  cell ({ONE}) {{", pattern, lambda v: f"{change(float(v)):.6f}")
    return edit


def _gds_name_byte(path):
    data = path.read_bytes()
    assert data.count(ONE.encode()) == 1
    path.write_bytes(data.replace(ONE.encode(), ONE[:-1].encode() + b"2"))


ONE_VIEW = {   # case: (tree changed, view, the change, a miss expected)
    "lef": ("committed", "lef", lambda p: _change_in_cell(
        p, f"MACRO {ONE}\n", r"RECT ([0-9.]+) ", lambda v: f"{float(v) + 0.005:g}"), True),
    "cdl": ("fresh", "cdl", lambda p: _change_in_cell(
        p, f".SUBCKT {ONE} ", r" w=([0-9.]+)n", lambda v: f"{float(v) + 5:.2f}"), True),
    "verilog": ("committed", "verilog", lambda p: _change_in_cell(
        p, f"module {ONE} ", r"=> X\) = \(([0-9.]+),", lambda v: f"{float(v) + 0.001:.3f}"), True),
    "gds": ("fresh", "gds", _gds_name_byte, True)}
# a Liberty entry of 0.1 ns or more against 1 %, one under 0.04 ns against
# 0.5 ps: just past and just inside each, at each corner
for corner, side in (("typ", "fresh"), ("slow", "committed")):
    for table, bound, past, inside in (
            ("fall_transition", "1 %", lambda v: v * 1.011, lambda v: v * 1.009),
            ("rise_transition", "0.5 ps", lambda v: v + 0.0006, lambda v: v + 0.0004)):
        ONE_VIEW[f"lib_{corner}-{table}-past-{bound}"] = (side, f"lib_{corner}", _lib_entry(table, past), True)
        ONE_VIEW[f"lib_{corner}-{table}-inside-{bound}"] = (side, f"lib_{corner}", _lib_entry(table, inside), False)


@pytest.mark.parametrize("case", ONE_VIEW)
def test_release_check_one_view_of_one_cell(trees, case):
    side, view, change, fails = ONE_VIEW[case]
    tree = trees[side == "fresh"]
    was = change(tree / VIEWS.get(view, "gds/afpg_stdcell.gds"))
    if view.startswith("lib"):
        assert was >= 0.1 if "1 %" in case else was < 0.04, was
    judged = dict(release_check.judge(*trees))
    name = VIEWS.get(view, "gds/afpg_stdcell.gds") + (f" of {tree}" if view in ("verilog", "gds") else "")
    # a changed Liberty also differs from the cells' views (the same bound)
    named = {name} | ({f"{VIEWS[view]} against the cells' views of {tree}"} if view.startswith("lib") else set())
    if view == "verilog":   # 1 ps more than the 0.088 ns written for the Liberty's 0.0884: 0.6 ps off
        named.add(f"{VIEWS[view]} timing in Icarus of {tree}")
    assert len(judged) == 23 and named <= set(judged), list(judged)
    assert all(not found for what, found in judged.items() if what not in named), judged
    if not fails:
        assert all(judged[n] == [] for n in named), judged
        return
    for n in sorted(named):
        found = judged[n]
        assert found and all(m.startswith(VIEWS.get(view, "gds/")) for m in found), found
        cells = {c for m in found for c in re.findall(r"afpg_nand\w+?_\d\b", m)}
        assert cells == {ONE}, found
        if view.startswith("lib"):
            assert len(found) == 1 and "/pin(X)/" in found[0] and case.split("-")[1] in found[0], found
            assert ".values[0]:" in found[0], found
    found = judged[name]
    if view == "gds":
        assert found == [f"gds/afpg_stdcell.gds: {tree / 'gds/afpg_stdcell.gds'}: no cell {ONE}"], found
    elif not view.startswith("lib"):
        assert found[0].endswith(f"in {ONE}"), found


def test_release_check_stage_prints_every_view_judged(trees):
    ONE_VIEW["cdl"][2](trees[1] / VIEWS["cdl"])
    rc, out = stage("afpg.signoff.release_check", "--committed", trees[0], "--fresh", trees[1])
    assert rc == 1 and f"[release] MISS cdl/afpg_stdcell.cdl: {trees[0] / VIEWS['cdl']} and " \
        f"{trees[1] / VIEWS['cdl']} differ in {ONE}\n" in out, out
    oks = ["lef/afpg_stdcell.lef", "lib/afpg_stdcell_typ_1p20V_25C.lib", "lib/afpg_stdcell_slow_1p08V_125C.lib",
           f"verilog/afpg_stdcell.v of {trees[0]}", f"verilog/afpg_stdcell.v of {trees[1]}",
           f"verilog/afpg_stdcell.v timing in Icarus of {trees[0]}",
           f"verilog/afpg_stdcell.v timing in Icarus of {trees[1]}",
           f"gds/afpg_stdcell.gds of {trees[1]}", f"sta of {trees[0]}", f"sta of {trees[1]}"]
    oks += [f"lib/afpg_stdcell_{k}.lib against {what} of {t}" for k in CORNERS for t in trees
            for what in ("the cells' views", "the arc re-simulations", "the audit's simulations")]
    assert all(f"[release] ok {v}\n" in out for v in oks), out


def test_release_check_stage_fails_on_a_garbled_tree(trees):
    garble(trees[1] / VIEWS["lib_slow"], "emptied")
    rc, out = stage("afpg.signoff.release_check", "--committed", trees[0], "--fresh", trees[1])
    assert rc == 1 and "[release] FAIL" in out and f"{trees[1] / VIEWS['lib_slow']}: empty" in out, out


def test_release_check_without_sta(trees, tmp_path):
    rc, out = stage("afpg.signoff.release_check", "--committed", trees[0], "--fresh", trees[1],
                    env={"PATH": path_without("sta", tmp_path)})
    assert rc == 1 and "MISS sta: OpenSTA (sta) not on PATH" in out, out


def test_release_check_sta_killed(trees, tmp_path):
    rc, out = stage("afpg.signoff.release_check", "--committed", trees[0], "--fresh", trees[1],
                    env={"PATH": killing("sta", 1, tmp_path)})
    assert killed_mark("sta", tmp_path).exists(), out
    assert rc == 1 and "MISS sta: stopped before it had read" in out, out


# -- both trees held to the cells' views and the arc checks' records -------------
# Both trees come from one release code: a fault there (the case c-release-sim
# halves the slow cell_rise tables) writes them alike and their comparison
# passes it. Each tree's Liberty is read against build/<cell>/ as well: the
# same change made in both trees, one entry of one cell at one corner.

def _in_both(trees, view, change):
    return [change(t / VIEWS[view]) for t in trees]


def _views_and_resims(trees, build):
    """{(tree, corner): (views_check misses, resim_check misses)}."""
    return {(t, k): (release_check.views_check(t / VIEWS[f"lib_{k[:4].rstrip('_')}"], k, build),
                     release_check.resim_check(t / VIEWS[f"lib_{k[:4].rstrip('_')}"], k, build))
            for t in trees for k in CORNERS}


BOTH = {}   # case: (corner, table, change, fails)
for corner in ("typ", "slow"):
    for table, bound, steps in (("fall_transition", "1 %", {"past": 0.011, "inside": 0.009}),
                                ("rise_transition", "0.5 ps", {"past": 0.0006, "inside": 0.0004})):
        for sign, word in ((1, "up"), (-1, "down")):
            for step, d in steps.items():
                change = (lambda v, d=d, sign=sign: v * (1 + sign * d)) if bound == "1 %" else \
                    (lambda v, d=d, sign=sign: v + sign * d)
                BOTH[f"{corner}-{table}-{word}-{step}-{bound}"] = (corner, table, change, step == "past")


@pytest.mark.parametrize("case", BOTH)
def test_release_held_to_the_cells_views(trees, case):
    corner, table, change, fails = BOTH[case]
    was = _in_both(trees, f"lib_{corner}", _lib_entry(table, change))
    assert was[0] == was[1] and (was[0] >= 0.1 if "1 %" in case else was[0] < 0.04), was
    assert all(libcompare.compare(trees[0] / VIEWS[v], trees[1] / VIEWS[v]) == []
               for v in ("lib_typ", "lib_slow"))                # the trees agree with each other
    found = _views_and_resims(trees, ROOT / "build")
    for (tree, k), (views, resims) in found.items():
        assert resims == [], resims
        if not (fails and k.startswith(corner)):
            assert views == [], (tree, k, views)
            continue
        assert len(views) == 1 and f"cell({ONE})/pin(X)/" in views[0] and f"/{table}(" in views[0], views
        assert views[0].startswith(f"{tree / VIEWS['lib_' + corner]} against "
                                   f"{ROOT / 'build' / ONE / f'{ONE}__{k}.lib'}: "), views
        assert ".values[0]: released " in views[0] and ", characterized " in views[0], views


def _rename_cell(text, old, new):
    return text.replace(f"  cell ({old}) {{", f"  cell ({new}) {{", 1)


def _twice(text, cell):
    m = re.search(r"^  cell \(%s\) \{.*?^  \}\n" % cell, text, flags=re.S | re.M)
    return text[:m.end()] + m.group(0) + text[m.end():]


WHOLE = {   # an edit of the slow Liberty in both trees: what each tree's miss must say
    "header attribute": (lambda t: t.replace("nom_voltage : 1.08;", "nom_voltage : 1.2;", 1),
                         "library.nom_voltage[0]: released 1.2, characterized 1.08", len(LIBRARY)),
    "time unit": (lambda t: t.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1),
                  "library.time_unit: released '1ps', characterized '1ns'", len(LIBRARY)),
    "cell dropped": (lambda t: _drop_cell(t, ONE), f"no cell({ONE})", 1),
    "cell twice": (lambda t: _twice(t, ONE), f"cell {ONE} 2 times", 1),
    "cell not built": (lambda t: _rename_cell(t, ONE, "afpg_nand6_v2t1_2"),
                       "cell afpg_nand6_v2t1_2 is not a library cell", 2),
}


@pytest.mark.parametrize("case", WHOLE)
def test_release_held_to_the_cells_views_whole(trees, case):
    edit, said, count = WHOLE[case]
    for t in trees:
        p = t / VIEWS["lib_slow"]
        p.write_text(edit(p.read_text()))
    for t in trees:
        views = release_check.views_check(t / VIEWS["lib_slow"], CORNERS[1], ROOT / "build")
        assert len(views) == count and any(said in m for m in views), views
        assert release_check.views_check(t / VIEWS["lib_typ"], CORNERS[0], ROOT / "build") == []


def _record(build, cell, corner):
    return build / cell / "char" / corner / "arccheck" / "arc.json"


RESIM = {f"{k}-{sign}-{step}": (k, s, f) for k in CORNERS
         for sign, s in (("sim_above", 1), ("sim_below", -1))
         for step, f in (("just_past", 1.02), ("just_inside", 0.98))}


@pytest.mark.parametrize("case", RESIM)
def test_release_held_to_the_arc_records(trees, build_root, case):
    """One cell's record at one corner moved to just past or just inside the
    arc check's tolerance from the released table; every other record as simulated."""
    corner, sign, step = RESIM[case]
    rec_path = _record(build_root, ONE, corner)
    rec = json.loads(rec_path.read_text())
    tab = arccheck.read_arc(trees[0] / VIEWS[f"lib_{corner[:4].rstrip('_')}"], ONE, "X", rec["pin"])
    want = arccheck.interp(tab, rec["slew_ns"], rec["load_pf"])
    tol = max(arccheck.REL_TOL * want, arccheck.ABS_TOL)
    rec["simulated_ns"] = want + sign * step * tol
    rec_path.write_text(json.dumps(rec))
    for (tree, k), (views, resims) in _views_and_resims(trees, build_root).items():
        assert views == [], views
        if k != corner or step < 1:
            assert resims == [], (tree, k, resims)
            continue
        assert len(resims) == 1 and resims[0].startswith(f"{tree / VIEWS['lib_' + k[:4].rstrip('_')]}: "
                                                         f"{ONE} {k}: {rec['pin']} rise -> X fall"), resims
        assert resims[0].endswith(": FAIL"), resims


BUILD_GARBLED = {   # (file under build_root, how, what the miss must name)
    "view removed": ("view", "removed", "missing input"),
    "view emptied": ("view", "emptied", "empty"),
    "view truncated": ("view", "truncated", "truncated"),
    "view unparsable": ("view", "unparsable", "expected an attribute or group name"),
    "record removed": ("record", "removed", "missing input"),
    "record emptied": ("record", "emptied", "empty"),
    "record truncated": ("record", "truncated", "not JSON"),
    "record of another cell": ("record", "other", "not the record of"),
    "record of another netlist": ("record", "netlist", "(wrong or missing: netlist)"),
    "record without a window": ("record", "window", "(wrong or missing: window_ns)"),
    "record without a delay": ("record", "nan", "X did not fall through VDD/2"),
}


@pytest.mark.parametrize("case", BUILD_GARBLED)
def test_release_check_garbled_build(trees, build_root, case, tmp_path):
    which, how, said = BUILD_GARBLED[case]
    corner = CORNERS[1]
    p = build_root / ONE / f"{ONE}__{corner}.lib" if which == "view" else _record(build_root, ONE, corner)
    if p.is_symlink():
        text = p.read_text()
        p.unlink()
        p.write_text(text)
    if how == "other":
        p.write_text(_record(build_root, LIBRARY[0].name, corner).read_text())
    elif how in ("nan", "netlist", "window"):
        rec = json.loads(p.read_text())
        edit = {"nan": {"simulated_ns": float("nan")}, "netlist": {"netlist": str(tmp_path / "my.spice")},
                "window": {"window_ns": None}}[how]
        p.write_text(json.dumps(dict(rec, **edit)))
    else:
        garble(p, how)
    judged = release_check.judge(*trees, build_root)
    bad = {what: found for what, found in judged if found}
    part = "the cells' views" if which == "view" else "the arc re-simulations"
    assert set(bad) == {f"{VIEWS['lib_slow']} against {part} of {t}" for t in trees}, bad
    assert all(len(f) == 1 and said in f[0] and (str(p) in f[0] or how == "nan") for f in bad.values()), bad


def test_release_check_stage_without_the_build(trees, tmp_path):
    rc, out = stage("afpg.signoff.release_check", "--committed", trees[0], "--fresh", trees[1],
                    "--build", tmp_path / "nobuild")
    assert rc == 1 and "nobuild" in out and "Traceback" not in out, out


def test_release_code_fault_is_refused(tmp_path):
    """tests/patches/release_type1_slow_from_typ.patch (a copy of afpg/ whose
    release takes the type-1 cells' slow groups from typ) writes a tree that
    the product's release check refuses as both trees, naming only those cells."""
    copy = patched_copy("release_type1_slow_from_typ", tmp_path / "copy")
    (copy / "build").symlink_to(ROOT / "build")
    r = subprocess.run([sys.executable, "-m", "afpg.release", "--out", str(tmp_path / "tree")], cwd=copy,
                       env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stdout + r.stderr
    tree = tmp_path / "tree"
    judged = dict(release_check.judge(tree, tree, ROOT / "build"))
    bad = {what for what, found in judged.items() if found}
    assert bad == {f"{VIEWS['lib_slow']} against {w} of {tree}" for w in (
        "the cells' views", "the arc re-simulations", "the audit's simulations")}, bad
    type1 = {s.name for s in LIBRARY if s.gate_type == 1}
    for found in (judged[w] for w in bad):
        assert {c for m in found for c in re.findall(r"cell\((afpg_\w+)\)|: (afpg_\w+) slow", m)
                for c in c if c} == type1, found


# -- the release writers ---------------------------------------------------------

@pytest.fixture
def build_root(tmp_path, fresh_tree):
    """build/<cell>/ of every cell: links to the views a release gathers, and
    copies of the arc checks' and the audits' records."""
    root = tmp_path / "build"
    for s in LIBRARY:
        (root / s.name).mkdir(parents=True)
        for name in [f"{s.name}__{c}.lib" for c in CORNERS] + [f"{s.name}.v", f"{s.name}.gds"]:
            (root / s.name / name).symlink_to(ROOT / "build" / s.name / name)
        for c in CORNERS:           # the arc checks' records, copies (tests edit them)
            _record(root, s.name, c).parent.mkdir(parents=True)
            shutil.copy(_record(ROOT / "build", s.name, c), _record(root, s.name, c))
            audit = audit_check.run_folder(s.name, c, root)
            audit.mkdir(parents=True)
            shutil.copy(audit_check.run_folder(s.name, c) / "audit.json", audit / "audit.json")
    return root


@pytest.mark.parametrize("cells", ["one", "every"])
def test_writers_fail_on_a_missing_cell(build_root, tmp_path, cells):
    gone = LIBRARY[-1:] if cells == "one" else LIBRARY
    for s in gone:
        (build_root / s.name / f"{s.name}__{CORNERS[0]}.lib").unlink()
        (build_root / s.name / f"{s.name}.v").unlink()
    with pytest.raises(FileNotFoundError) as e:
        liberty.write_release(CORNERS[0], tmp_path / "out", build_root)
    assert all(f"{s.name}__{CORNERS[0]}.lib" in str(e.value) for s in gone), e.value
    with pytest.raises(FileNotFoundError) as e:
        verilog.write_release(tmp_path / "out" / "v.v", build_root)
    assert all(f"{s.name}.v" in str(e.value) for s in gone), e.value
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("view,how", [("lib", "emptied"), ("lib", "truncated"), ("lib", "unparsable"),
                                      ("v", "emptied"), ("v", "truncated")])
def test_writers_fail_on_a_garbled_cell_view(build_root, tmp_path, view, how):
    cell = LIBRARY[0].name
    p = build_root / cell / (f"{cell}__{CORNERS[0]}.lib" if view == "lib" else f"{cell}.v")
    text = p.read_text()
    p.unlink()
    p.write_text(text)
    garble(p, how)
    write = (lambda: liberty.write_release(CORNERS[0], tmp_path / "out", build_root)) if view == "lib" else \
        (lambda: verilog.write_release(tmp_path / "out" / "v.v", build_root))
    with pytest.raises(InputError, match=re.escape(str(p))):
        write()
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("view", ["typ_1p20V_25C.lib", "slow_1p08V_125C.lib", "v", "gds"])
def test_release_writes_nothing_when_a_view_is_missing(build_root, tmp_path, view):
    out = tmp_path / "tree"
    shutil.copytree(ROOT / "lib", out)
    before = {p: p.read_bytes() for p in out.rglob("*") if p.is_file()}
    cell = LIBRARY[2].name
    (build_root / cell / (f"{cell}__{view}" if view.endswith(".lib") else f"{cell}.{view}")).unlink()
    with pytest.raises(FileNotFoundError, match=re.escape(cell)):
        release.write(out, build_root)
    assert {p: p.read_bytes() for p in out.rglob("*") if p.is_file()} == before


def test_release_writes_every_view(build_root, tmp_path, fresh_tree):
    out = tmp_path / "tree"
    release.write(out, build_root)
    for rel in list(VIEWS.values()) + ["gds/afpg_stdcell.gds"]:
        assert (out / rel).read_bytes() == (fresh_tree / rel).read_bytes(), rel


# -- the reports ---------------------------------------------------------------

@pytest.fixture(scope="module")
def cells_md():
    return report.text()


def _section_dropped(text: str) -> str:
    i = text.index("\nTarget:")
    return text[:i + 1]


REPORT_EDITS = {"emptied": lambda t: "", "truncated": lambda t: t[:len(t) // 2],
                "section dropped": _section_dropped,
                "line added": lambda t: t.replace("\n\n", "\n\n| afpg_extra | 1 |\n", 1)}


@pytest.mark.parametrize("how", ["removed"] + list(REPORT_EDITS))
def test_report_check_names_the_file(tmp_path, cells_md, how):
    p = tmp_path / "cells.md"
    if how != "removed":
        p.write_text(REPORT_EDITS[how](cells_md))
    if how in ("removed", "emptied"):
        with pytest.raises((FileNotFoundError, InputError), match=re.escape(str(p))):
            report.first_difference(p, cells_md)
        return
    problem = report.first_difference(p, cells_md)
    assert problem and problem.startswith(f"{p}:"), problem


def test_report_check_stage(tmp_path, cells_md):
    p = tmp_path / "cells.md"
    p.write_text(cells_md.replace("| afpg_", "| afpg_x", 1))
    rc, out = stage("afpg.report", "--check", p)
    assert rc == 1 and f"[report] FAIL {p}:" in out, out
    p.write_text(cells_md)
    rc, out = stage("afpg.report", "--check", p)
    assert rc == 0 and "[report] PASS" in out, out


@pytest.fixture
def conventional_build(tmp_path, monkeypatch):
    make("build/report.ok")
    root = tmp_path / "build"
    for k in CORNERS:
        (root / "sharing").mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "build" / "sharing" / f"{k}.json", root / "sharing")
        for c in CONVENTIONAL:
            (root / c).mkdir(exist_ok=True)
            shutil.copy(ROOT / "build" / c / f"{c}__{k}.lib", root / c)
    monkeypatch.setattr(conventional_report, "BUILD", root)
    return root


def test_conventional_report_control(conventional_build):
    assert report.first_difference(ROOT / "reports" / "conventional.md", conventional_report.text()) is None


def _json_edit(how):
    if how in HOWS:
        return lambda p: garble(p, how)
    key = "x_held" if how == "figure dropped" else None
    def edit(p):
        import json
        res = json.loads(p.read_text())
        if key:
            del res["c4"][key]
        else:
            del res["v2"]
        p.write_text(json.dumps(res))
    return edit


def _table_dropped(p):
    _drop(p, r"^      timing \(\) \{\n[^{}]*timing_type : hold_falling;.*?^      \}\n")


@pytest.mark.parametrize("which,how", [("json", h) for h in HOWS + ("family dropped", "figure dropped")]
                         + [("lib", h) for h in HOWS + ("table dropped",)])
def test_conventional_report_inputs_garbled(conventional_build, which, how):
    if which == "json":
        p = conventional_build / "sharing" / f"{CORNERS[1]}.json"
        _json_edit(how)(p)
    else:
        c = CONVENTIONAL[0]
        p = conventional_build / c / f"{c}__{CORNERS[0]}.lib"
        _table_dropped(p) if how == "table dropped" else garble(p, how)
    with pytest.raises((FileNotFoundError, InputError), match=re.escape(str(p))):
        conventional_report.text()


def test_conventional_report_stage_names_a_garbled_input(conventional_build):
    p = conventional_build / "sharing" / f"{CORNERS[0]}.json"
    garble(p, "truncated")
    rc, out = stage("afpg.conventional_report", "--check", ROOT / "reports" / "conventional.md",
                    cwd=conventional_build.parent)
    assert rc == 1 and out.count("\n") == 1 and out.startswith("error: build/sharing/") and "not JSON" in out, out


# -- every stage of these gates run before its inputs exist ------------------------

@pytest.mark.parametrize("args", [["afpg.release"], ["afpg.release", "--out", "build/release"],
                                  ["afpg.signoff.release_check"], ["afpg.report", "--check", "reports/cells.md"],
                                  ["afpg.conventional_report"],
                                  ["afpg.conventional_report", "--check", "reports/conventional.md"],
                                  ["afpg.verilog", LIBRARY[0].name], ["afpg.liberty", LIBRARY[0].name]],
                         ids=" ".join)
def test_stage_before_its_inputs(tmp_path, args):
    import subprocess
    import sys
    work = tmp_path / "empty"
    work.mkdir()
    r = subprocess.run([sys.executable, "-m", *args], cwd=work, capture_output=True, text=True,
                       env={**__import__("os").environ, "PYTHONPATH": str(ROOT)})
    assert r.returncode == 1, (r.returncode, r.stdout, r.stderr)
    assert len(r.stderr.splitlines()) == 1 and re.search(r"(build|reports)/\S+", r.stderr), r.stderr
    assert not any(work.iterdir())
