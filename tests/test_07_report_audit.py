"""Level 0: the reports held to their sources apart from the code that writes
them (afpg.report_audit), on the committed reports and release Liberty, no
build. A printed figure one unit of its last place off either way fails
while every other passes, and a value half a unit off either way is the
edge; each Liberty table in either order of unequal entries gives its
largest figure, and the least stated fails; the hold advice states the
largest distance in either order; the target's verdict on either side of
equal areas; planted bugs in the report code are refused; a source or a
report garbled is an error or a miss, never a pass."""
import json
import re
import shutil

import pytest

from afpg import conventional_report as CR, tech
from afpg.inputs import InputError
from afpg.report_audit import cells as CA, conventional as VA, liberty as LA
from afpg.report_audit.markdown import states
from conftest import ROOT
from planted import patched_copy, failures_on_copy
from tools import stage

CELL = "afpg_nand3_c4t3_1"
CELLS_MD = (ROOT / "reports/cells.md").read_text()
CONV_MD = (ROOT / "reports/conventional.md").read_text()
SHARING = {"c4": (1.284, 0.881), "v2": (1.280, 1.271)}    # made-up X figures, V


def tree(root, edit=lambda corner, text: text):
    """root/build as the conventional report reads it: each conventional
    cell's Liberty a copy of the released library (edit(corner, text) applied)
    and made-up Fig. 8 records."""
    for corner, (_, vdd, _) in tech.CORNERS.items():
        text = edit(corner, (ROOT / f"lib/lib/afpg_stdcell_{corner}.lib").read_text())
        for c in ("afpg_nand3_c4t3_1", "afpg_nand3_c4t1_1"):
            p = root / "build" / c / f"{c}__{corner}.lib"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(text)
        rec = {f: {"vdd": vdd, "x_after_eval": a, "x_held": h, "x_min": h}
               for f, (a, h) in SHARING.items()}
        (root / "build/sharing").mkdir(parents=True, exist_ok=True)
        (root / "build/sharing" / f"{corner}.json").write_text(json.dumps(rec))
    return root / "build"


def bumped(row: str, k: int, units: int) -> str:
    """A Markdown table row with its k-th figure `units` of its last place off."""
    cells = row.strip("| ").split(" | ")
    places = len(cells[k].partition(".")[2])
    cells[k] = f"{float(cells[k]) + units * 10 ** -places:.{places}f}"
    return "| " + " | ".join(cells) + " |"


@pytest.fixture
def built(tmp_path, monkeypatch):
    b = tree(tmp_path)
    monkeypatch.setattr(CR, "BUILD", b)
    return b


def fresh(build) -> str:
    """The report the product writes from `build` (CR.BUILD set to it)."""
    assert CR.BUILD == build
    return CR.text()


# ---- the figures' edge: half a unit of the last printed place ---------------
@pytest.mark.parametrize("printed,value,ok", [
    ("10.89", 10.8864, True), ("10.88", 10.8864, False), ("10.90", 10.8864, False),
    ("5.04", 5.04 + 0.00499, True), ("5.04", 5.04 + 0.00501, False),
    ("5.04", 5.04 - 0.00499, True), ("5.04", 5.04 - 0.00501, False),
    ("0.376", 0.375977, True), ("0.375", 0.375977, False), ("-0.034", -0.03418, True),
    ("9", 9, True), ("8", 9, False), ("", 1.0, False), ("1.0x", 1.0, False)])
def test_states_half_a_unit_either_side(printed, value, ok):
    assert states(printed, value) is ok


# ---- reports/cells.md ---------------------------------------------------------
def test_committed_cell_report_states_its_sources():
    assert CA.audit(CELLS_MD) == []


ROW = re.compile(r"^\| afpg_nand9_v2t3_1 \|.*$", re.M)
NUMERIC = [c for c in CA.COLUMNS[1:] if c != "static equivalent"]


@pytest.mark.parametrize("column", NUMERIC)
@pytest.mark.parametrize("step", (+1, -1))
def test_one_cell_figure_a_unit_off_fails_alone(column, step):
    row = ROW.search(CELLS_MD).group(0)
    found = CA.audit(CELLS_MD.replace(row, bumped(row, CA.COLUMNS.index(column), step)))
    assert len(found) == 1 and f"afpg_nand9_v2t3_1: {column} " in found[0], found


@pytest.mark.parametrize("chain", ["sg13g2_nand4_1 x 3 + sg13g2_or2_1", "sg13g2_nand4_1 x 2 + sg13g2_or2_1",
                                   "sg13g2_nand4_1 x 3", "sg13g2_nand4_1 x 4 + sg13g2_or4_1"])
def test_a_static_equivalent_other_than_the_kits_least_chain_fails(chain):
    text = CELLS_MD.replace("sg13g2_nand4_1 x 3 + sg13g2_or3_1", chain, 1)
    assert any("static equivalent" in p for p in CA.audit(text))


def test_the_kit_chain_areas_are_the_kit_lefs():
    """Read apart from the report: nand4_1 2.88 x 3.78, or3_1 3.36 x 3.78."""
    want = CA.truth()
    assert want["afpg_nand9_v2t3_1"]["its um2"] == pytest.approx(3 * 2.88 * 3.78 + 3.36 * 3.78)
    assert want["afpg_nand3_v2t3_1"]["its um2"] == pytest.approx(2.88 * 3.78)


def want_target(mine, kits):
    return {"afpg_nand9_v2t3_1": {"inputs": 9, "um2/input": mine, "its um2/input": kits}}


@pytest.mark.parametrize("mine,kits,said,ok", [
    (5.04, 5.04, "met", True), (5.04, 5.04, "NOT met (UNMET.md)", False),
    (5.0401, 5.04, "NOT met (UNMET.md)", True), (5.0401, 5.04, "met", False),
    (5.04, 5.0401, "met", True), (5.04, 5.0401, "NOT met (UNMET.md)", False)])
def test_target_verdict_either_side_of_equal(mine, kits, said, ok):
    lines = ["Target: a NAND9 at or below its static chain's area per input.",
             f"- afpg_nand9_v2t3_1: 5.04 um2/input against 5.04: {said}"]
    assert (CA.target(lines, want_target(mine, kits), "r") == []) is ok


@pytest.mark.parametrize("edit,why", [
    (lambda t: ROW.sub("", t, 1), "no row of afpg_nand9_v2t3_1"),
    (lambda t: t.replace(ROW.search(t).group(0), ROW.search(t).group(0) + "\n" + ROW.search(t).group(0)),
     "not one whole row"),
    (lambda t: t.replace("| devices |", "| device |"), "columns"),
    (lambda t: re.sub(r"^- afpg_nand9_v2t1_1.*\n", "", t, flags=re.M), "no target line of afpg_nand9_v2t1_1"),
    (lambda t: t.replace("a NAND9 at", "a NAND6 at"), "not the library's deepest"),
    (lambda t: t.replace("largest Liberty load 10 fF", "largest Liberty load 1 fF"), "largest load"),
    (lambda t: t.replace("phases 0.2 ns apart", "phases 0.1 ns apart"), "phase gap"),
    (lambda t: "", "0 tables")])
def test_cell_report_garbled_is_a_miss(edit, why):
    found = CA.audit(edit(CELLS_MD))
    assert any(why in p for p in found), found


@pytest.mark.parametrize("edit,why", [
    (lambda t: re.sub(r"(MACRO sg13g2_or3_1\n.*?)^\s*SIZE [^\n]*\n", r"\1", t, count=1, flags=re.M | re.S),
     "MACRO sg13g2_or3_1 has 0 SIZE lines"),
    (lambda t: t.replace("MACRO sg13g2_nand4_1\n", "MACRO sg13g2_nand4_x\n").replace(
        "END sg13g2_nand4_1\n", "END sg13g2_nand4_x\n"), "no MACRO sg13g2_nand4_1"),
    (lambda t: re.sub(r"(MACRO sg13g2_nand4_1\n.*?SIZE )\S+", r"\1x", t, count=1, flags=re.S),
     "is not two numbers")])
def test_kit_lef_garbled_is_an_error(tmp_path, monkeypatch, edit, why):
    lef = tmp_path / "kit.lef"
    lef.write_text(edit(tech.KIT_LEF.read_text()))
    monkeypatch.setattr(tech, "KIT_LEF", lef)
    with pytest.raises(InputError, match=why):
        CA.audit(CELLS_MD)


# ---- reports/conventional.md -------------------------------------------------
def test_committed_conventional_report_states_the_release_liberty(built):
    """Every per-cell figure of the committed report against the released
    Liberty; the Fig. 8 records here are made up, so only its rows may differ."""
    found = VA.audit(CONV_MD, build=built)
    assert all("build/sharing gives" in p for p in found), found


def test_fresh_conventional_report_states_its_sources(built):
    assert VA.audit(fresh(built), build=built) == []


TABLE = re.compile(r"(cell \(afpg_nand3_c4t3_1\).*?pin \(A1\) \{.*?timing_type : setup_rising;\s*"
                   r"rise_constraint \(\w+\) \{\s*values \()(.*?)(\);)", re.S)


def with_entries(entries):
    rows = [entries[:3], entries[3:]]
    body = " \\\n" + ", \\\n".join('"' + ", ".join(f"{v:.6f}" for v in r) + '"' for r in rows) + " \\\n"
    return lambda corner, text: TABLE.sub(lambda m: m.group(1) + body + m.group(3), text, count=1) \
        if corner == "typ_1p20V_25C" else text


ENTRIES = [0.05, 0.11, 0.17, 0.23, 0.29, 0.41]


@pytest.mark.parametrize("order", ("ascending", "descending"))
def test_each_table_states_its_largest_entry_in_either_order(tmp_path, monkeypatch, order):
    entries = ENTRIES if order == "ascending" else ENTRIES[::-1]
    b = tree(tmp_path, with_entries(entries))
    monkeypatch.setattr(CR, "BUILD", b)
    assert CR.windows(CELL, "typ_1p20V_25C")["A1"][("setup_rising", "rise_constraint")] == 0.41
    tabs = LA.constraint_tables(b / CELL / f"{CELL}__typ_1p20V_25C.lib", CELL)
    assert tabs["A1"][("setup_rising", "rise_constraint", "PH4")] == entries
    text = CR.text()
    assert VA.audit(text, build=b) == []
    row = "| typ_1p20V_25C | A1 | 0.410 |"
    assert text.count(row) == 1
    found = VA.audit(text.replace(row, "| typ_1p20V_25C | A1 | 0.050 |"), build=b)
    assert len(found) == 1 and "largest entry is 0.41 (least 0.05)" in found[0], found


@pytest.mark.parametrize("column", range(4))
@pytest.mark.parametrize("step", (+1, -1))
def test_one_table_figure_a_unit_off_fails_alone(built, column, step):
    text = fresh(built)
    row = re.search(r"^\| slow_1p08V_125C \| A2 \|.*$", text, re.M).group(0)
    found = VA.audit(text.replace(row, bumped(row, 2 + column, step), 1), build=built)
    assert len(found) == 1 and "slow_1p08V_125C A2" in found[0], found


@pytest.mark.parametrize("order", ("A2 later", "A3 later"))
def test_hold_advice_states_the_largest_distance_in_either_order(order):
    holds = {"A1": [0.05, -0.01], "A2": [5.2, 5.3], "A3": [5.5, 5.4]}
    if order == "A3 later":
        holds["A2"], holds["A3"] = holds["A3"], holds["A2"]
    line = "- A2, A3: may not rise while X is held (their hold figures end at most {} ns before the hold window does)"
    free = "- A1 (next to the foot, only the foot node below it): its hold figure is within the 0.2 ns gap"
    assert VA.advice([line.format("0.40"), free], holds, 5.6, "r") == []
    assert VA.advice([line.format("0.10"), free], holds, 5.6, "r") != []
    assert VA.advice([line.format("0.40")], holds, 5.6, "r") != []          # A1's line lost


@pytest.mark.parametrize("hold,bound", [(0.2, False), (0.2001, True)])
def test_a_pin_is_bound_just_past_the_gap(hold, bound):
    line = "- {}: may not rise while X is held (their hold figures end at most {} ns before the hold window does)"
    free = "- A1 (next to the foot, only the foot node below it): its hold figure is within the 0.2 ns gap"
    lines = ([line.format("A1, A2", f"{5.6 - hold:.2f}")] if bound
             else [line.format("A2", "0.40"), free])
    assert VA.advice(lines, {"A1": [hold], "A2": [5.2]}, 5.6, "r") == []


@pytest.mark.parametrize("edit,why", [
    (lambda t: re.sub(r"^\| typ_1p20V_25C \| A3 \|.*\n", "", t, count=1, flags=re.M), "no row of A3 at typ"),
    (lambda t: t.replace("rise: setup to PH4 rising", "rise: setup to PH3N rising", 1), "columns"),
    (lambda t: t.replace("rise: setup to PH4 rising", "rise: setup before PH4", 1), "do not each name"),
    (lambda t: t.replace("Largest figure of each", "Least figure of each", 1), "no clocking sentence"),
    (lambda t: t.replace("evaluates in T4", "evaluates in T3", 1), "clocking"),
    (lambda t: t.replace("is 5.6 ns", "is 5.4 ns", 1), "hold window 5.4"),
    (lambda t: t.replace("### afpg_nand3_c4t1_1 (type 1)", "### afpg_nand3_c4t1_1 (type 3)"), "no conventional cell"),
    (lambda t: t.replace("| typ_1p20V_25C | conventional four-phase | 1.284 | 0.881 |",
                         "| typ_1p20V_25C | conventional four-phase | 0.881 | 1.284 |"), "build/sharing gives"),
    (lambda t: t.replace("| 0.9 VDD V |", "| 0.8 VDD V |"), "Fig. 8 columns")])
def test_conventional_report_garbled_is_a_miss(built, edit, why):
    found = VA.audit(edit(fresh(built)), build=built)
    assert any(why in p for p in found), found


@pytest.mark.parametrize("edit,why", [
    (lambda c, t: t[:len(t) // 2], "never closed"),
    (lambda c, t: t.replace('time_unit : "1ns";', ""), "no time_unit"),
    (lambda c, t: t.replace("cell (afpg_nand3_c4t3_1)", "cell (afpg_other)"), "0 cell groups"),
    (lambda c, t: TABLE.sub(lambda m: m.group(1) + ' "0.1, x, 0.2" ' + m.group(3), t, count=1), "not a number"),
    (lambda c, t: TABLE.sub(lambda m: m.group(1) + m.group(3), t, count=1), "without values")])
def test_garbled_liberty_is_an_error(tmp_path, edit, why):
    b = tree(tmp_path, lambda c, t: edit(c, t) if c == "slow_1p08V_125C" else t)
    with pytest.raises(InputError, match=why):
        VA.audit(CONV_MD, build=b)


def test_a_liberty_in_ps_reads_in_ns(tmp_path):
    ns = (ROOT / "lib/lib/afpg_stdcell_typ_1p20V_25C.lib").read_text()
    ps = re.sub(r'"([-\d., ]+)"', lambda m: '"' + ", ".join(f"{float(v) * 1000:.3f}" for v in m.group(1).split(",")) + '"',
                ns.replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    for name, text in (("ns", ns), ("ps", ps)):
        (tmp_path / f"{name}.lib").write_text(text)
    a = LA.constraint_tables(tmp_path / "ns.lib", CELL)
    b = LA.constraint_tables(tmp_path / "ps.lib", CELL)
    assert a and set(a) == set(b)
    for p in a:
        for k in a[p]:
            assert max(b[p][k]) == pytest.approx(max(a[p][k]), abs=1e-6)


@pytest.mark.parametrize("how,why", [("removed", "missing input"), ("no figure", "lacks a figure")])
def test_garbled_sharing_record_is_an_error(tmp_path, how, why):
    b = tree(tmp_path)
    rec = b / "sharing/slow_1p08V_125C.json"
    if how == "removed":
        rec.unlink()
    else:
        d = json.loads(rec.read_text())
        del d["c4"]["x_held"]
        rec.write_text(json.dumps(d))
    with pytest.raises((InputError, FileNotFoundError), match=why):
        VA.audit(CONV_MD, build=b)


# ---- the commands, and planted bugs in the report code -----------------------
PLANTED = {"report_library_row_height": ("afpg.report", "area um2 "),
           "report_or_of_two": ("afpg.report", "static equivalent"),
           "conventional_first_entry": ("afpg.conventional_report", "largest entry is"),
           "conventional_late_least": ("afpg.conventional_report", "the hold advice must name")}


@pytest.mark.parametrize("bug", sorted(PLANTED))
def test_planted_report_bug_is_refused_and_nothing_written(tmp_path, bug):
    module, why = PLANTED[bug]
    tree(tmp_path / "work")
    for name, src in (("control", ROOT), ("bug", patched_copy(bug, tmp_path / "src"))):
        out = tmp_path / "work" / f"{name}.md"
        rc, text = stage(module, "--out", out, cwd=tmp_path / "work", pythonpath=src)
        if name == "control":
            assert rc == 0 and out.is_file(), text[-600:]
        else:
            assert rc == 1 and why in text and not out.exists(), text[-600:]


def test_check_with_a_source_missing_fails_naming_it(tmp_path):
    b = tree(tmp_path)
    shutil.rmtree(b / "afpg_nand3_c4t1_1")
    rc, text = stage("afpg.conventional_report", "--check", ROOT / "reports/conventional.md", cwd=tmp_path)
    assert rc == 1 and "afpg_nand3_c4t1_1" in text and "PASS" not in text, text[-600:]


# ---- planted bugs in the audit: the tests above, run on the copy, must fail --
AUDIT_PLANTED = {"report_audit_least": ("either_order", "test_each_table_states_its_largest_entry"),
                 "report_audit_kit_height": ("kit_chain_areas", "test_the_kit_chain_areas_are_the_kit_lefs"),
                 "report_audit_whole_unit": ("half_a_unit", "test_states_half_a_unit_either_side")}


@pytest.mark.parametrize("bug", sorted(AUDIT_PLANTED))
def test_planted_audit_bug_is_caught(bug, tmp_path):
    """pytest run from the patched copy (its afpg/ first on the path) on this file."""
    select, failing = AUDIT_PLANTED[bug]
    rc, failed, out = failures_on_copy(bug, tmp_path / "src", __file__, select)
    assert rc == 1 and any(f.startswith(failing) for f in failed), out
