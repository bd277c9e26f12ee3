"""Level 0: the Liberty checks and writers on their boundaries, without the
kit. The comparison (afpg.charz.libcompare) on copies of the committed
multi-cell Liberty where one entry of one table of one cell is just past its
limit and every other entry is just inside; its relative base, the writer's
limits (max/min_capacitance, max_transition) and libread.table_max, each
on unequal inputs in both orders; the units a file states, read by every
reader of numbers (libread, the Verilog writer, the comparison's absolute
terms) on the committed Liberty restated in other units and relabelled with
its numbers kept."""
import itertools
import re

import pytest

from afpg import liberty, verilog
from afpg.charz import constraints, grid, libcompare, libread
from afpg.spec import parse_name
from afpg.topology import build
from conftest import ROOT
from liberty_units import (CAP_ATTRS, NS_PER, PF_PER, TIME_ATTRS, TIME_TABLES,
                           VARIABLES, relabel, restate)

LIB = ROOT / "lib" / "lib" / "afpg_stdcell_typ_1p20V_25C.lib"
TEXT = LIB.read_text()
CELLS = [c.args[0] for c in libread.parse(TEXT).find("cell")]
_TABLE = re.compile(r"^ +(\w+) \((\w+)\) \{\n +values \( \\\n(.*?)\n +\);", re.M | re.S)
_NUMBER = re.compile(r"-?\d+\.\d+")
INSIDE = 1.009          # every entry not under test: 0.9 % off, inside the 1 % limit


def tables(text: str) -> list:
    """(cell, libcompare's path of the table, values match) of every table."""
    out = []
    for m in _TABLE.finditer(text):
        seg = text[text.rindex("\n  cell (", 0, m.start()):m.start()]
        cell = re.match(r"\n  cell \((\w+)\)", seg).group(1)
        pin = re.findall(r"^    pin \((\w+)\) \{", seg, re.M)[-1]
        tseg = seg[seg.rindex("timing () {"):]
        rel = re.search(r'related_pin : "(\w+)"', tseg).group(1)
        tt = re.search(r"timing_type : (\w+)", tseg).group(1)
        out.append((cell, f"library/cell({cell})/pin({pin})/timing({rel},{tt})/"
                          f"{m.group(1)}({m.group(2)}).values", m))
    return out


TABLES = tables(TEXT)


def _values_groups(g) -> int:
    return (g.attr("values") is not None) + sum(_values_groups(s) for s in g.groups)


def test_every_table_is_edited():
    """The edits below reach every table libread sees, so no entry keeps its value."""
    assert len(TABLES) == _values_groups(libread.parse(TEXT)) > 0


def entries(cell: str) -> list:
    """(|value|, table number, entry number, value) of every entry of the cell."""
    return [(abs(float(v)), n, k, float(v)) for n, (c, _, m) in enumerate(TABLES) if c == cell
            for k, v in enumerate(_NUMBER.findall(m.group(3)))]


def edited(change) -> str:
    """TEXT with each table entry v replaced by change(table number, entry number, v)."""
    out, last = [], 0
    for n, (_, _, m) in enumerate(TABLES):
        k = itertools.count()
        body = _NUMBER.sub(lambda v: f"{change(n, next(k), float(v.group(0))):.6f}", m.group(3))
        out += [TEXT[last:m.start(3)], body]
        last = m.end(3)
    return "".join(out) + TEXT[last:]


def compare(tmp_path, capsys, committed: str, fresh: str):
    (tmp_path / "committed.lib").write_text(committed)
    (tmp_path / "fresh.lib").write_text(fresh)
    rc = libcompare.main([str(tmp_path / "committed.lib"), str(tmp_path / "fresh.lib")])
    return rc, capsys.readouterr().out.splitlines()


# -- one entry of one table of one cell past the limit -----------------------

@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("term", ["relative", "absolute"])
@pytest.mark.parametrize("cell", CELLS)
def test_libcompare_one_entry_of_one_cell(tmp_path, capsys, cell, term, past):
    """relative: the cell's largest entry 1.1 % off fails, 0.9 % passes (1 %
    of it is more than 0.5 ps); absolute: its smallest entry 0.51 ps off
    fails, 0.49 ps passes (1 % of it is less than 0.49 ps). Every other
    entry of every cell is 0.9 % off and must pass, so each was judged."""
    size, n, k, v = (max if term == "relative" else min)(entries(cell))
    if term == "relative":
        assert size * 0.01 > 0.0005, (cell, v)
        new = v * (1.011 if past else 1.009)
    else:
        assert 0.01 * (size + 0.00051) < 0.00049, (cell, v)
        new = v + (0.00051 if past else 0.00049)
    fresh = edited(lambda tn, tk, x: new if (tn, tk) == (n, k) else x * INSIDE)
    assert fresh.count("\n") == TEXT.count("\n") and fresh != TEXT
    rc, out = compare(tmp_path, capsys, TEXT, fresh)
    if past:
        want = f"{TABLES[n][1]}[{k}]: committed {v:g}, fresh {float(f'{new:.6f}'):g}"
        assert rc == 1 and out[:-1] == [want], out
        assert out[-1].startswith("libcompare: FAIL (1 differences)"), out
    else:
        assert rc == 0 and len(out) == 1 and out[0].startswith("libcompare: PASS"), out


# -- the relative base is the larger figure, in both orders ------------------

@pytest.mark.parametrize("order", ["committed smaller", "fresh smaller"])
@pytest.mark.parametrize("small,large,ok", [
    (1.0, 1.0101, True),          # within 1 % of 1.0101, not of 1.0
    (1.0, 1.010102, False),       # just past 1 % of 1.010102
    (-1.0, -1.0101, True)])       # the base is a magnitude
def test_libcompare_relative_base_is_the_larger(tmp_path, capsys, order, small, large, ok):
    n = next(n for n, (c, _, _) in enumerate(TABLES) if c == CELLS[len(CELLS) // 2])
    a, b = (small, large) if order == "committed smaller" else (large, small)
    rc, out = compare(tmp_path, capsys, edited(lambda tn, tk, x: a if (tn, tk) == (n, 0) else x),
                      edited(lambda tn, tk, x: b if (tn, tk) == (n, 0) else x))
    assert (rc == 0) == ok, out
    assert out[:-1] == ([] if ok else [f"{TABLES[n][1]}[0]: committed {a:g}, fresh {b:g}"]), out
    assert libcompare._num_close(a, b, 0.0) == libcompare._num_close(b, a, 0.0) == ok


# -- the writer's limits are the grid's extremes, in any order ---------------

def _results(cell: str, slews, loads) -> dict:
    """Characterization results of the shape afpg.charz.characterize returns."""
    spec = parse_name(cell)
    top = build(spec)
    ramp = lambda r, c: [[0.1 + 0.01 * (i * c + j) for j in range(c)] for i in range(r)]
    return {"cell": cell, "slews": list(slews), "loads": list(loads),
            "data_slews": list(grid.DATA_SLEWS),
            "pincap": {p: (0.002, 0.0021) for p in (*top.inputs, *top.clocks)},
            "constraints": {k: {a: ramp(2, 3) for a in top.inputs} for k in constraints.kinds(spec)},
            "arcs": {t: ramp(3, 3) for t in ("cell_fall", "fall_transition",
                                             "cell_rise", "rise_transition")}}


ORDERS = {"as listed": lambda xs: xs, "reversed": lambda xs: xs[::-1],
          "largest in the middle": lambda xs: (xs[0], xs[2], xs[1])}


@pytest.mark.parametrize("cell", ["afpg_nand3_v2t3_1", "afpg_nand3_c4t1_1"])
@pytest.mark.parametrize("order", list(ORDERS))
def test_liberty_limits_are_the_grid_extremes(cell, order):
    slews, loads = ORDERS[order](grid.SLEWS), ORDERS[order](grid.LOADS)
    assert len(set(slews)) == len(set(loads)) == 3
    lib = libread.parse(liberty.library_text("typ_1p20V_25C", [_results(cell, slews, loads)], [10.0]))
    num = lambda g, name: float(g.attr(name))
    assert num(lib, "default_max_transition") == max(grid.SLEWS)
    assert num(lib, "default_max_capacitance") == max(grid.LOADS)
    c = lib.one("cell", cell)
    top = build(parse_name(cell))
    for p in (*top.inputs, *top.clocks):
        assert num(c.one("pin", p), "max_transition") == max(grid.SLEWS), p
    out = c.one("pin", top.output)
    assert num(out, "min_capacitance") == min(grid.LOADS)
    assert num(out, "max_capacitance") == max(grid.LOADS)


# -- libread.table_max: the largest entry, in both orders --------------------

TABLE_ORDERS = {"as listed": ("0.1, 0.9, 0.3", "0.4, 0.2, 0.6"),
                "rows and columns reversed": ("0.6, 0.2, 0.4", "0.3, 0.9, 0.1")}


@pytest.mark.parametrize("order", list(TABLE_ORDERS))
def test_table_max_is_the_largest_entry(order):
    """0.9 sits in neither the first nor the last place; the least is 0.1."""
    r0, r1 = TABLE_ORDERS[order]
    lib = libread.parse(
        'library (t) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n'
        '  lu_table_template (c2x3) {\n    variable_1 : constrained_pin_transition;\n'
        '    variable_2 : related_pin_transition;\n    index_1 ("0.01, 0.6");\n'
        '    index_2 ("0.01, 0.1, 0.6");\n  }\n  cell (c) {\n'
        f'    rise_constraint (c2x3) {{\n      values ("{r0}", "{r1}");\n    }}\n  }}\n}}\n')
    tab = libread.table(lib.one("cell", "c").one("rise_constraint"), lib)
    assert [len(r) for r in tab["values"]] == [3, 3]
    assert libread.table_max(tab) == 0.9


# The Verilog model's hold window is the largest entry of the committed
# conventional NAND3's A3 hold table, in either order of its rows and columns.
HOLD_A3 = '''            "5.518359, 5.532227, 5.532227", \\
            "5.365820, 5.435156, 5.421289" \\'''


@pytest.mark.parametrize("order", list(TABLE_ORDERS))
def test_verilog_window_is_the_largest_entry(order):
    r0, r1 = TABLE_ORDERS[order]
    at = TEXT.index(HOLD_A3)        # the type-3 cell's; its type-1 twin follows it
    assert TEXT.rindex("  cell (", 0, at) == TEXT.index("  cell (afpg_nand3_c4t3_1)")
    lib = libread.parse(TEXT[:at] + f'            "{r0}", \\\n            "{r1}" \\'
                        + TEXT[at + len(HOLD_A3):])
    fig = verilog.figures(lib, "afpg_nand3_c4t3_1")
    assert fig["windows"]["A3"][("hold_falling", "rise_constraint")] == 0.9



# -- units: read as the file states them --------------------------------------
# restated: the same library in other units (every time and capacitance
# rescaled by tests/liberty_units.py's own line walk), read as the same
# figures; relabelled: one unit line changed and the numbers kept, each
# figure of that quantity read 1000 times smaller, every other as it was.
UNITS = {"ps, fF": ("1ps", "ff"), "10ps, pF": ("10ps", "pf"), "100ps, fF": ("100ps", "ff"),
         "ns, fF": ("1ns", "ff")}


def _figures(lib) -> list:
    """(place, quantity, numbers) of every part of every table (libread.table:
    index_1, index_2, values) and of every time or capacitance attribute
    (libread.number) in the library, in file order; the quantity is this
    test's own (tests/liberty_units.py), not libread's."""
    out = []

    def walk(g, where):
        for name, _ in g.attrs:
            if name in CAP_ATTRS + TIME_ATTRS:
                out.append((f"{where}.{name}", "cap" if name in CAP_ATTRS else "time",
                            [libread.number(g, name, lib)]))
        if g.attr("values") is not None:
            tab = libread.table(g, lib)
            tpl = lib.one("lu_table_template", g.args[0])
            for k in ("1", "2"):
                out.append((f"{where}.index_{k}", VARIABLES[tpl.attr(f"variable_{k}")], tab[f"index_{k}"]))
            assert g.kind in TIME_TABLES, where
            out.append((f"{where}.values", "time", [v for row in tab["values"] for v in row]))
        for k, sub in enumerate(g.groups):
            if sub.kind != "lu_table_template":
                walk(sub, f"{where}/{sub.kind}({','.join(sub.args)})#{k}")
    walk(lib, "library")
    return out


BASE = _figures(libread.parse(TEXT))


def test_units_every_figure_is_seen():
    """Every table's three parts and every pin's three capacitances."""
    pins = sum(len(c.find("pin")) for c in libread.parse(TEXT).find("cell"))
    assert len(BASE) >= 3 * len(TABLES) + 3 * pins


@pytest.mark.parametrize("units", list(UNITS))
def test_units_restated_read_as_the_same_figures(units):
    got = _figures(libread.parse(restate(TEXT, *UNITS[units])))
    assert [g[:2] for g in got] == [b[:2] for b in BASE]
    for (where, _, a), (_, _, b) in zip(BASE, got):
        assert b == pytest.approx(a, rel=1e-9, abs=1e-12), where


@pytest.mark.parametrize("quantity", ["time", "cap"])
def test_units_relabelled_read_as_other_figures(quantity):
    time, cap = ("1ps", "pf") if quantity == "time" else ("1ns", "ff")
    lib = libread.parse(relabel(TEXT, time, cap))
    assert libread.units(lib) == {libread.TIME: NS_PER[time], libread.CAP: PF_PER[cap]}
    got = _figures(lib)
    assert [g[:2] for g in got] == [b[:2] for b in BASE]
    for (where, q, a), (_, _, b) in zip(BASE, got):
        scale = 1e-3 if q == quantity else 1.0
        assert b == pytest.approx([x * scale for x in a], rel=1e-9, abs=1e-15), where
    assert any(q == quantity for _, q, _ in BASE)


# the unit lines as OpenSTA takes them, and those the readers refuse
UNIT_FORMS = {('"1ns"', "(1,pf)"): (1.0, 1.0), ('"1ps"', "(1,ff)"): (1e-3, 1e-3),
              ('"10ps"', "(1000,ff)"): (1e-2, 1.0), ('"100ps"', "(10,ff)"): (0.1, 1e-2),
              ('"1NS"', "(1,pF)"): (1.0, 1.0)}
UNIT_REFUSED = {("", "(1,pf)"): "states no time_unit",
                ('"1ns"', ""): "states no capacitive_load_unit",
                ("", ""): "states no time_unit and capacitive_load_unit",
                ('"1nx"', "(1,pf)"): "time_unit '1nx' is not a unit of time",
                ('"ns"', "(1,pf)"): "time_unit 'ns' is not a unit of time",
                ('"0ns"', "(1,pf)"): "time_unit '0ns' is not a unit of time",
                ('"1pf"', "(1,pf)"): "time_unit '1pf' is not a unit of time",
                ('"1ns"', "(1,ns)"): "capacitive_load_unit \\['1', 'ns'\\] is not a capacitance",
                ('"1ns"', "(1,pf,1)"): "capacitive_load_unit \\['1', 'pf', '1'\\] is not a capacitance",
                ('"1ns"', "(pf)"): "capacitive_load_unit \\['pf'\\] is not a capacitance"}


def _unit_lib(time: str, cap: str) -> str:
    return ("library (u) {\n" + (f"  time_unit : {time};\n" if time else "")
            + (f"  capacitive_load_unit {cap};\n" if cap else "") + "}\n")


@pytest.mark.parametrize("form", list(UNIT_FORMS), ids=str)
def test_units_forms_read(form):
    lib = libread.parse(_unit_lib(*form))
    assert libread.units(lib) == pytest.approx(dict(zip((libread.TIME, libread.CAP), UNIT_FORMS[form])))


@pytest.mark.parametrize("form", list(UNIT_REFUSED), ids=str)
def test_units_missing_or_garbled_are_named(form):
    """Every reader of a number refuses: the table, the attribute, the units."""
    text = _unit_lib(*form)
    assert text.count("\n") == 2 + sum(map(bool, form))
    lib = libread.parse(text[:-2] + "  max_transition : 0.5;\n  lu_table_template (t) {\n"
                        '    variable_1 : input_net_transition;\n    index_1 ("0.1, 0.2");\n  }\n'
                        '  cell (c) {\n    rise_constraint (t) {\n      values ("0.1, 0.2");\n    }\n  }\n}\n')
    tab = lib.one("cell", "c").one("rise_constraint")
    for read in (lambda: libread.units(lib), lambda: libread.table(tab, lib),
                 lambda: libread.number(lib, "max_transition", lib)):
        with pytest.raises(libread.LibertyError, match=r"^<text>:1: library\(u\)(: | )" + UNIT_REFUSED[form]):
            read()


@pytest.mark.parametrize("units", list(UNITS))
@pytest.mark.parametrize("cell", CELLS)
def test_units_verilog_written_from_the_figures(cell, units):
    """The Verilog model of a restated library is the model of the library;
    relabelled, it is another (its delays are read 1000 times smaller)."""
    want = verilog.model_text(cell, libread.parse(TEXT))
    assert verilog.model_text(cell, libread.parse(restate(TEXT, *UNITS[units]))) == want
    assert verilog.model_text(cell, libread.parse(relabel(TEXT, "1ps", "pf"))) != want


# The comparison's absolute terms are 0.5 ps and 0.01 fF whatever the files'
# units: a figure where 1 % is the smaller term, moved 0.51 ps / 0.0101 fF
# (fails) or 0.49 ps / 0.0099 fF (passes), in a pair of files in each unit.
ABS_CASES = {"time": ("rise_constraint", 0.020, 0.00051, 0.00049),     # ns: 1 % = 0.2 ps
             "cap": ("capacitance", 0.0005, 0.0000101, 0.0000099)}    # pF: 1 % = 0.005 fF


def _abs_lib(time: str, cap: str, t_ns: float, c_pf: float) -> str:
    t, c = t_ns / NS_PER[time], c_pf / PF_PER[cap]
    return (f'library (u) {{\n  time_unit : "{time}";\n  capacitive_load_unit (1,{cap});\n'
            f'  cell (c) {{\n    pin (A) {{\n      capacitance : {c:.9f};\n      timing () {{\n'
            f'        related_pin : "CK";\n        timing_type : setup_rising;\n'
            f'        rise_constraint (scalar) {{\n          values ("{t:.9f}");\n        }}\n'
            f'      }}\n    }}\n  }}\n}}\n')


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("units", list(UNITS) + ["ns, pF"])
@pytest.mark.parametrize("quantity", list(ABS_CASES))
def test_libcompare_absolute_terms_in_the_files_units(tmp_path, capsys, quantity, units, past):
    time, cap = UNITS.get(units, ("1ns", "pf"))
    name, base, over, under = ABS_CASES[quantity]
    assert 0.01 * (base + over) < under
    t, c = (base, 0.002) if quantity == "time" else (0.02, base)
    moved = base + (over if past else under)
    fresh = _abs_lib(time, cap, moved if quantity == "time" else t, moved if quantity == "cap" else c)
    rc, out = compare(tmp_path, capsys, _abs_lib(time, cap, t, c), fresh)
    assert (rc == 0) == (not past), out
    if past:
        assert len(out) == 2 and name in out[0], out
