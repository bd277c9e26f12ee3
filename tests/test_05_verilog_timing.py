"""Level 0: the Verilog timing check (afpg.signoff.verilog_timing) on the
committed release tree: its boundary on each term (a delay, a window just
inside and outside, a $setuphold limit, edges and lines), garbled inputs,
the least and largest of a table in both orders, and writer faults planted
in copies of afpg/verilog.py that the writer's own comparison cannot see."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from afpg.charz import libread
from afpg.inputs import InputError
from afpg.signoff import verilog_timing as vt
from afpg.spec import LIBRARY
from conftest import ROOT
from planted import patched_copy
from tools import path_without

LIB = "lib/afpg_stdcell_typ_1p20V_25C.lib"
MODEL = "verilog/afpg_stdcell.v"
HS, C4 = "afpg_nand6_v2t1_1", "afpg_nand3_c4t3_1"


@pytest.fixture
def tree(tmp_path):
    t = tmp_path / "tree"
    for v in (LIB, MODEL):
        (t / v).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "lib" / v, t / v)
    return t


def _table(tree, cell, pin, ttype, kind):
    lib = libread.read(tree / LIB)
    groups = [t.one(kind) for t in lib.one("cell", cell).one("pin", pin).find("timing")
              if t.attr("timing_type") == ttype and t.find(kind)]
    assert len(groups) == 1, (cell, pin, ttype, kind)
    return groups[0], libread.table(groups[0], lib)


def set_entry(tree, cell, pin, ttype, kind, pick, value) -> float:
    """Write `value` (ns) over one entry of one table of the tree's typ
    Liberty: its 'middle' entry or its 'largest'; returns the old entry."""
    g, tab = _table(tree, cell, pin, ttype, kind)
    v = tab["values"]
    r, c = ((len(v) // 2, len(v[0]) // 2) if pick == "middle" else
            max(((i, j) for i in range(len(v)) for j in range(len(v[0]))), key=lambda ij: v[ij[0]][ij[1]]))
    lines = (tree / LIB).read_text().split("\n")
    at = int(g.where.rsplit(":", 1)[1]) + 1 + r        # header, `values ( \`, then the rows
    row = re.findall(r"-?[0-9.]+", lines[at])
    assert len(row) == len(v[0]) and abs(float(row[c]) - v[r][c]) < 1e-9, lines[at]
    row[c] = f"{value:.6f}"
    lines[at] = re.sub(r'"[^"]*"', '"' + ", ".join(row) + '"', lines[at])
    (tree / LIB).write_text("\n".join(lines))
    return v[r][c]


def written(tree, cell, pattern) -> float:
    text = (tree / MODEL).read_text()
    body = text[text.index(f"module {cell} ("):]
    return float(re.search(pattern, body[:body.index("endmodule")]).group(1))


def test_control_passes(tree):
    assert vt.judge(tree) == []


# -- the delays: the simulated edge against the table's middle entry, 0.5 ps ----------

DELAY = {  # (cell, sense): (timing_type on X, table, the model's figure as written)
    (HS, "rise"): ("falling_edge", "cell_rise", r"\(PH1N => X\) = \(([0-9.]+),"),
    (HS, "fall"): ("rising_edge", "cell_fall", r"\(PH1N => X\) = \([0-9.]+, ([0-9.]+)\)"),
    (C4, "rise"): ("falling_edge", "cell_rise", r"\(PH3N => X\) = ([0-9.]+);"),
    (C4, "fall"): ("rising_edge", "cell_fall", r"\(PH4 => X\) = ([0-9.]+);")}


@pytest.mark.parametrize("offset_ps,fails", [(0.6, True), (-0.6, True), (0.4, False), (-0.4, False)])
@pytest.mark.parametrize("cell,sense", DELAY)
def test_delay_boundary(tree, cell, sense, offset_ps, fails):
    """The Liberty's middle entry 0.6 ps from the model's delay fails, 0.4 ps passes,
    on either side; only that cell and sense is named."""
    ttype, kind, pattern = DELAY[(cell, sense)]
    w = written(tree, cell, pattern)
    set_entry(tree, cell, "X", ttype, kind, "middle", w + offset_ps / 1000)
    misses = vt.judge(tree)
    if not fails:
        assert misses == []
        return
    assert len(misses) == 1 and f": {cell}: X {sense}s {w:.3f} ns after" in misses[0], misses


# -- the conventional model's windows: an edge 2 ps inside and outside ------------------

WINDOWS = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
           ("hold_falling", "rise_constraint"), ("hold_rising", "fall_constraint")]


@pytest.mark.parametrize("offset_ps,fails,side", [(2.6, True, "inside"), (-2.6, True, "outside"),
                                                  (1.4, False, ""), (-1.4, False, "")])
@pytest.mark.parametrize("ttype,kind", WINDOWS)
def test_window_boundary(tree, ttype, kind, offset_ps, fails, side):
    """The table's largest entry moved 2.6 ps from the model's window: the
    edge 2 ps inside (wider table) or outside (narrower) of it is judged
    wrongly; moved 1.4 ps it passes. One input of one cell, the rest pass."""
    _, tab = _table(tree, C4, "A2", ttype, kind)
    old = vt.largest(tab)
    w = round(old, 3)
    set_entry(tree, C4, "A2", ttype, kind, "largest", w + offset_ps / 1000)
    assert vt.largest(_table(tree, C4, "A2", ttype, kind)[1]) == pytest.approx(w + offset_ps / 1000)
    misses = [m for m in vt.judge(tree) if "$setuphold" not in m]   # a middle entry may move too
    if not fails:
        assert misses == []
        return
    assert len(misses) == 1 and f": {C4}: A2 " in misses[0] and f"({ttype} {kind}," in misses[0], misses
    assert f"{side}) leaves X" in misses[0], misses


# -- the $setuphold lines, read: limit, edges, a line lost or added ------------------------

@pytest.mark.parametrize("offset_ps,fails", [(0.6, True), (-0.6, True), (0.4, False), (-0.4, False)])
def test_setuphold_limit_boundary(tree, offset_ps, fails):
    _, tab = _table(tree, HS, "A4", "setup_rising", "rise_constraint")
    w = round(vt.middle(tab), 3)
    assert w > 0.001
    set_entry(tree, HS, "A4", "setup_rising", "rise_constraint", "middle", w + offset_ps / 1000)
    misses = vt.judge(tree)
    if not fails:
        assert misses == []
        return
    assert len(misses) == 2, misses         # the table unanswered, the line answering nothing
    assert f"{HS}: no $setuphold (posedge PH1N, posedge A4, " in misses[0], misses
    assert f"{HS}: $setuphold (posedge PH1N, posedge A4, {w:.3f}, 0.000) answers no" in misses[1], misses


@pytest.mark.parametrize("value,fails", [(-0.1, False), (0.0004, False), (0.0006, True)])
def test_setuphold_negative_limit_is_zero(tree, value, fails):
    """A hold of 0 or less is written as 0: -0.1 ns and +0.4 ps pass, +0.6 ps fails."""
    assert "$setuphold (negedge PH12, posedge A4, 0.000, 0.000);" in (tree / MODEL).read_text().split(
        f"module {HS} (")[1].split("endmodule")[0]
    assert vt.middle(_table(tree, HS, "A4", "hold_falling", "rise_constraint")[1]) <= 0
    set_entry(tree, HS, "A4", "hold_falling", "rise_constraint", "middle", value)
    assert bool(vt.judge(tree)) == fails, value


def _edit_model(tree, cell, old, new):
    text = (tree / MODEL).read_text()
    i = text.index(f"module {cell} (")
    j = text.index(old, i)
    assert j < text.index("endmodule", i), old
    (tree / MODEL).write_text(text[:j] + new + text[j + len(old):])


@pytest.mark.parametrize("edit", ["data edge", "clock edge", "setup as hold", "line lost", "line added"])
def test_setuphold_lines(tree, edit):
    text = (tree / MODEL).read_text()
    line = re.search(r"    \$setuphold \(posedge PH1N, posedge A2, ([0-9.]+), 0\.000\);\n",
                     text[text.index(f"module {HS} ("):]).group(0)
    new = {"data edge": line.replace("posedge A2", "negedge A2"),
           "clock edge": line.replace("posedge PH1N", "negedge PH1N"),
           "setup as hold": re.sub(r"([0-9.]+), 0\.000\)", r"0.000, \1)", line),
           "line lost": "", "line added": line + line}[edit]
    _edit_model(tree, HS, line, new)
    misses = vt.judge(tree)
    assert misses and all(f": {HS}: " in m for m in misses), misses
    want = {"line lost": ["no $setuphold"], "line added": ["answers no"]}.get(edit, ["answers no", "no $setuphold"])
    assert sorted(re.search(r"no \$setuphold|answers no", m).group(0) for m in misses) == want, misses


# -- garbled or missing inputs: a miss or an error naming them, never a pass ----------------

@pytest.mark.parametrize("how", ["no module", "no specify", "unread specify line", "no cell in Liberty",
                                 "no delay arc"])
def test_garbled_input_is_a_miss(tree, how):
    text = (tree / MODEL).read_text()
    if how == "no module":
        (tree / MODEL).write_text(text.replace(f"module {C4} (", f"module {C4}x ("))
    elif how == "no specify":
        text = (tree / MODEL).read_text()
        i = text.index(f"module {HS} (")
        j, k = text.index("  specify\n", i), text.index("  endspecify\n", i)
        (tree / MODEL).write_text(text[:j] + text[k + len("  endspecify\n"):])
    elif how == "unread specify line":
        _edit_model(tree, HS, "  endspecify", "    $width (posedge PH1N, 1.0);\n  endspecify")
    elif how == "no cell in Liberty":
        lib = (tree / LIB).read_text()
        (tree / LIB).write_text(lib.replace(f"cell ({C4})", f"cell ({C4}x)"))
    else:
        lib = (tree / LIB).read_text()
        i = lib.index(f"cell ({HS})")
        j = lib.index("timing_type : falling_edge;", i)
        (tree / LIB).write_text(lib[:j] + "timing_type : falling_edge_x;" + lib[j + 27:])
    misses = vt.judge(tree)
    cell = C4 if how in ("no module", "no cell in Liberty") else HS
    assert len(misses) >= 1 and all(cell in m for m in misses), misses


@pytest.mark.parametrize("view", [LIB, MODEL])
@pytest.mark.parametrize("how", ["removed", "emptied"])
def test_missing_view_fails(tree, view, how):
    if how == "removed":
        (tree / view).unlink()
        with pytest.raises(FileNotFoundError, match=re.escape(str(tree / view))):
            vt.judge(tree)
        return
    (tree / view).write_text("")
    try:
        misses = vt.judge(tree)
    except InputError as e:
        assert str(tree / view) in str(e)
        return
    assert len(misses) == 8, misses     # every cell's model or group missing


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_without_icarus(tree, tool, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", path_without(tool, tmp_path))
    misses = vt.judge(tree)
    assert len(misses) == 8 and all(f"{tool} not found on PATH" in m for m in misses), misses


@pytest.mark.parametrize("line", ["E 12x 1", "S 3 2", "E 12 1 extra"])
def test_garbled_output_line(line):
    with pytest.raises(InputError, match="vvp.log: line 2 does not parse"):
        vt.read_output(f"E 10 1\n{line}\n", "vvp.log")


# -- the least and the largest entry, in both orders --------------------------------------

@pytest.mark.parametrize("rows", [[[0.1, 0.3], [0.2, 0.0]], [[0.0, 0.2], [0.3, 0.1]]])
def test_largest_and_middle_on_unequal_entries(rows):
    assert vt.largest({"values": rows}) == 0.3
    assert vt.middle({"values": rows}) == rows[1][1]


def test_check_with_least_for_largest_refuses_the_control(tmp_path, tree):
    """tests/patches/verilog_timing_least.patch (the check's largest taken
    as the least entry) refuses the committed tree: every c4 window fails."""
    out = _in_copy("verilog_timing_least", tmp_path,
                   f"from afpg.signoff import verilog_timing as vt; import pathlib\n"
                   f"print('\\n'.join(vt.judge(pathlib.Path({str(tree)!r}))))")
    assert "outside) leaves X x" in out, out


# -- writer faults in copies of afpg/verilog.py: the writer agrees with itself ------------

WRITE = ("from afpg import verilog; from afpg.charz import libread; from afpg.spec import LIBRARY\n"
         "import pathlib; t = pathlib.Path({tree!r})\n"
         "lib = libread.read(t / {lib!r})\n"
         "(t / {model!r}).write_text(verilog.library_text([verilog.model_text(s.name, lib) for s in LIBRARY]))")


def _in_copy(bug, tmp_path, code) -> str:
    copy = patched_copy(bug, tmp_path / "copy")
    r = subprocess.run([sys.executable, "-c", code], cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


WRITER_BUGS = {  # bug: what the product's check must say of every cell it touches
    "verilog_c4_delays_swapped": ("c4", r"X rises [0-9.]+ ns after PH\dN"),
    "verilog_delay_first_entry": ("", r"X (rise|fall)s [0-9.]+ ns after"),
    "verilog_window_least": ("c4", r"inside\) leaves X [01]"),
    "verilog_setup_as_hold": ("", r"no \$setuphold"),
}


@pytest.mark.parametrize("bug", WRITER_BUGS)
def test_writer_fault_is_refused(tmp_path, tree, bug):
    version, said = WRITER_BUGS[bug]
    _in_copy(bug, tmp_path, WRITE.format(tree=str(tree), lib=LIB, model=MODEL))
    assert (tree / MODEL).read_text() != (ROOT / "lib" / MODEL).read_text()
    misses = vt.judge(tree)
    want = {s.name for s in LIBRARY if version in s.version}
    hit = {s for s in want if any(s in m and re.search(said, m) for m in misses)}
    assert hit == want, misses
