"""Level 0: the Liberty audit's verdict (afpg.audit.check.judge) on a Liberty
written by afpg.liberty from made-up results and a record made up beside it,
no simulation. Every figure and every pin attribute, one at a time, just past
and just inside its tolerance on either side, with either term of
max(5 %, floor) the larger, while every other entry passes; the grid points
the same in either order of the index; a record or a Liberty that lacks a
part is an error naming it; the stated conditions equal the library's."""
import json
import math
import re

import pytest

from afpg import liberty
from afpg.audit import check as A, deck as D
from afpg.charz import grid, libread
from afpg.inputs import InputError
from afpg.spec import parse_name
from afpg.topology import build
from planted import failures_on_copy

CELL = "afpg_nand3_c4t3_1"         # two arc clocks: precharge-bar and the foot's
CORNER = "typ_1p20V_25C"
TOP = build(parse_name(CELL))
PINS = TOP.inputs + TOP.clocks
CAP_BIG, CAP_SMALL = 0.004, 0.001   # pF: 5 % is 0.2 fF, and 0.05 fF under the 0.1 fF floor


def tables(fig_k: int):
    """3 x 3, every entry 10 ps or more from every other: the first row under
    0.04 ns (2 ps the larger term), the others over (5 % the larger)."""
    return [[0.01 + 0.05 * i + 0.01 * j + 0.0001 * fig_k for j in range(3)] for i in range(3)]


def results() -> dict:
    caps = {p: (CAP_BIG + 1e-5 * k, CAP_SMALL + 1e-5 * k) for k, p in enumerate(PINS)}
    return {"cell": CELL, "slews": list(grid.SLEWS), "loads": list(grid.LOADS),
            "data_slews": list(grid.DATA_SLEWS), "pincap": caps,
            "constraints": {k: {a: [[0.1] * 3] * 2 for a in TOP.inputs}
                            for k in ("setup_rise", "hold_rise", "hold_fall", "setup_fall")},
            "arcs": {f: tables(k) for k, f in enumerate(A.FIGURES)}}


def lib_text(res=None) -> str:
    return liberty.library_text(CORNER, [res or results()], [10.0])


def record(res=None) -> dict:
    """The figures a simulation agreeing exactly with the tables would record."""
    res = res or results()
    tabs = {f: {"index_1": res["slews"], "index_2": res["loads"], "values": res["arcs"][f]}
            for f in A.FIGURES}
    pts = A.grid_points(tabs["cell_fall"])
    return {"cell": CELL, "corner": CORNER, "netlist": f"build/{CELL}/ext/{CELL}.pex.spice",
            "points": [list(p) for p in pts],
            "timing": {f: [A.entry(tabs[f], *p) for p in pts] for f in A.FIGURES},
            "pins": {p: list(res["pincap"][p]) for p in PINS}}


def judge(text, rec):
    return A.judge(libread.parse(text, "t.lib"), "t.lib", CELL, rec)


def sim_for(table: float, side: int, step: float, floor: float) -> tuple:
    """The simulated figure that puts `table` step x tolerance above (side 1)
    or below (side -1) it, and which term of the tolerance is the larger."""
    rel = table / (1 + side * step * A.REL_TOL)
    if A.REL_TOL * rel >= floor:
        return rel, "5 %"
    return table - side * step * floor, "floor"


def test_control_passes():
    assert judge(lib_text(), record()) == []


STEPS = {"just_past": 1.02, "just_inside": 0.98}
SIDES = {"table_above": 1, "table_below": -1}
# each figure at a point where 2 ps is the larger term (the first row: points 0
# and 1) and one where 5 % is (points 2, 3 and 4), every point met
TERMS = {"floor": lambda n: (0, 1)[n % 2], "5 %": lambda n: (2, 3, 4)[n % 3]}
TIMING = [(f, term, side, step) for f in A.FIGURES for term in TERMS for side in SIDES for step in STEPS]


@pytest.mark.parametrize("fig,term,side,step", TIMING)
def test_one_timing_entry(fig, term, side, step):
    rec = record()
    k = TERMS[term](A.FIGURES.index(fig))
    table = rec["timing"][fig][k]
    rec["timing"][fig][k], got = sim_for(table, SIDES[side], STEPS[step], A.TIME_TOL)
    assert got == term, (table, got)
    misses = judge(lib_text(), rec)
    if step == "just_inside":
        assert misses == [], misses
        return
    slew, load = rec["points"][k]
    assert len(misses) == 1 and f": {CELL} {CORNER}: {fig} at slew {slew:g} ns, load {load:g} pF: " \
        f"table {table:.6f} ns" in misses[0], misses


CAPS = [(p, attr, side, step) for i, p in enumerate(PINS)
        for attr in ("rise_capacitance", "fall_capacitance", "capacitance")
        for side in SIDES for step in STEPS if i % 2 == list(SIDES).index(side) or attr == "capacitance"]


@pytest.mark.parametrize("pin,attr,side,step", CAPS)
def test_one_pin_capacitance(pin, attr, side, step):
    """rise: 4 fF (5 % the larger term), fall: 1 fF (0.1 fF the larger); the
    mean `capacitance` moved in the Liberty alone."""
    res, rec = results(), record()
    rise, fall = res["pincap"][pin]
    if attr == "capacitance":            # the record's mean, 2.5 fF: 5 % the larger term
        want = (rise + fall) / 2
        table = want + SIDES[side] * STEPS[step] * max(A.REL_TOL * want, A.CAP_TOL)
        old = f"capacitance : {want:.6f};"
        text = lib_text()
        at = text.index(old, text.index(f"pin ({pin})"))
        text = text[:at] + f"capacitance : {table:.9f};" + text[at + len(old):]
    else:
        k = 0 if attr.startswith("rise") else 1
        table = res["pincap"][pin][k]
        rec["pins"][pin][k], term = sim_for(table, SIDES[side], STEPS[step], A.CAP_TOL)
        assert term == ("5 %" if k == 0 else "floor")
        text = lib_text()
    misses = judge(text, rec)
    if step == "just_inside":
        assert misses == [], misses
        return
    assert len(misses) == 1 and f"pin {pin} {attr} {table:.6f} pF" in misses[0], misses


ORDERS = {"ascending": lambda xs: list(xs), "descending": lambda xs: list(xs)[::-1],
          "largest in the middle": lambda xs: [xs[0], xs[2], xs[1]]}


@pytest.mark.parametrize("order", ORDERS)
def test_grid_points_are_the_extremes_and_middle(order):
    tab = {"index_1": ORDERS[order](grid.SLEWS), "index_2": ORDERS[order](grid.LOADS),
           "values": [[0] * 3] * 3}
    s, l = grid.SLEWS, grid.LOADS
    assert A.grid_points(tab) == [(s[0], l[0]), (s[0], l[2]), (s[2], l[0]), (s[2], l[2]), (s[1], l[1])]


@pytest.mark.parametrize("order", ["descending", "largest in the middle"])
def test_table_in_another_order_judged_at_its_own_points(order):
    """A Liberty whose index lists the same grid in another order, its
    values moved with it, states the same cell: it passes; a table turned
    over while its index stays does not."""
    res = results()
    perm = ORDERS[order]([0, 1, 2])
    moved = dict(res, slews=[res["slews"][i] for i in perm], loads=[res["loads"][j] for j in perm],
                 arcs={f: [[t[i][j] for j in perm] for i in perm] for f, t in res["arcs"].items()})
    assert judge(lib_text(moved), record()) == []
    over = dict(res, arcs={f: [[t[i][j] for j in perm] for i in perm] for f, t in res["arcs"].items()})
    misses = judge(lib_text(over), record())
    assert misses and all(f in " ".join(misses) for f in A.FIGURES), misses


def test_point_missing_from_the_index():
    rec = record()
    rec["points"][4] = [0.2, rec["points"][4][1]]
    misses = judge(lib_text(), rec)
    assert len(misses) == 4 and all("at slew 0.2 ns" in m and "no such index point" in m
                                    for m in misses), misses


@pytest.mark.parametrize("fig", A.FIGURES)
def test_table_missing_or_in_another_arc(fig):
    text = lib_text()
    start = text.index(f"        {fig} (")
    end = text.index("        }\n", start) + len("        }\n")
    with pytest.raises(InputError, match=rf"t\.lib: cell {CELL} has 0 {fig} tables"):
        judge(text[:start] + text[end:], record())
    pin, ttype = A.arc_of(parse_name(CELL), fig)
    other = "rising_edge" if ttype == "falling_edge" else "falling_edge"
    rest, line = text[:start] + text[end:], f"timing_type : {other};\n"
    at = rest.index(line) + len(line)
    moved = rest[:at] + text[start:end] + rest[at:]      # the table in the other arc
    with pytest.raises(InputError, match=rf"has 0 {fig} tables in a {ttype} timing group of {pin}"):
        judge(moved, record())


def test_pin_missing():
    text = lib_text().replace(f"pin ({TOP.inputs[0]})", "pin (Z9)")
    misses = judge(text, record())
    assert misses == [f"t.lib: {CELL} {CORNER}: 0 pin({TOP.inputs[0]}) groups, want one"], misses


GARBLED = {
    "removed": (lambda p: p.unlink(), "missing input"),
    "emptied": (lambda p: p.write_text(""), "empty"),
    "truncated": (lambda p: p.write_text(p.read_text()[:40]), "not JSON"),
    "another cell": (lambda p: _edit(p, cell="afpg_nand3_c4t1_1"), "wrong or missing: cell"),
    "another corner": (lambda p: _edit(p, corner="slow_1p08V_125C"), "wrong or missing: corner"),
    "another netlist": (lambda p: _edit(p, netlist="my.spice"), "wrong or missing: netlist"),
    "a NaN": (lambda p: _edit(p, timing=dict(record()["timing"], cell_rise=[math.nan] * 5)),
              "wrong or missing: timing"),
    "a figure missing": (lambda p: _edit(p, timing={f: v for f, v in record()["timing"].items()
                                                    if f != "rise_transition"}), "wrong or missing: timing"),
    "a point short": (lambda p: _edit(p, points=record()["points"][:4]), "wrong or missing: timing"),
    "a load of 0": (lambda p: _edit(p, points=[[0.1, 0]] + record()["points"][1:]),
                    "wrong or missing: points"),
    "a pin missing": (lambda p: _edit(p, pins={k: v for k, v in record()["pins"].items() if k != "PH4"}),
                      "wrong or missing: pins"),
    "a capacitance no number": (lambda p: _edit(p, pins=dict(record()["pins"], A1=["1", 0.001])),
                                "wrong or missing: pins"),
}


def _edit(path, **kv):
    path.write_text(json.dumps(dict(json.loads(path.read_text()), **kv)))


@pytest.mark.parametrize("how", GARBLED)
def test_garbled_record(tmp_path, how):
    path = A.run_folder(CELL, CORNER, tmp_path) / "audit.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record()))
    assert A.read_record(CELL, CORNER, tmp_path) == record()
    fn, said = GARBLED[how]
    fn(path)
    with pytest.raises((InputError, FileNotFoundError), match=re.escape(str(path))) as e:
        A.read_record(CELL, CORNER, tmp_path)
    assert said in str(e.value), e.value


def test_stated_conditions_are_the_librarys():
    """The audit writes its stimulus apart from afpg.charz; the conditions it
    states must still be those the tables are characterized under."""
    lib = libread.parse(lib_text())
    num = lambda name: float(lib.attr(name))
    assert (D.GAP, D.CLOCK_SLEW, D.PIN_LOAD) == (grid.GAP, grid.CLOCK_SLEW, grid.CONSTRAINT_LOAD)
    assert (100 * D.LO, 100 * D.HI) == (num("slew_lower_threshold_pct_rise"), num("slew_upper_threshold_pct_rise"))
    assert (100 * D.LO, 100 * D.HI) == (num("slew_lower_threshold_pct_fall"), num("slew_upper_threshold_pct_fall"))
    assert 100 * D.MID == num("input_threshold_pct_rise") == num("output_threshold_pct_fall")


# -- planted bugs: the tests above run on a patched copy of afpg/ must fail ------
PLANTED = {"audit_tolerance_min": ("test_one_timing_entry or test_one_pin_capacitance",
                                   "just_inside"),
           "audit_points_as_listed": ("test_grid_points", "descending")}


@pytest.mark.parametrize("bug", PLANTED)
def test_planted_bug_is_caught(bug, tmp_path):
    """pytest run from the patched copy (its afpg/ first on the path) on this file."""
    select, failing = PLANTED[bug]
    rc, failed, out = failures_on_copy(bug, tmp_path / "src", __file__, select)
    assert rc == 1 and any(failing in f for f in failed), out
