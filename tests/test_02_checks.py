"""Level 0: the checks themselves, on cases the project writes (tests/cases/),
each just inside and just past its limit; a run without the kit (the stated
timing against the block's SDC is in test_03_block_spec)."""
import pathlib
import re
import subprocess
import sys

import pytest

from afpg.signoff import pinaccess
from afpg.spec import LIBRARY
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("case,ok", [("two_positions", True), ("one_position", False)])
def test_pin_access_boundary(case, ok):
    # one_position is two_positions with the pin 5 nm shorter: the upper
    # Via1 loses its enclosure
    problems = pinaccess.check((CASES / "pinaccess" / f"{case}.lef").read_text(), "afpg_case", ["A"])
    assert (not problems) == ok, problems


def _placed(text: str, how: str) -> str:
    """The LEF case with its rectangles placed in orientation `how` inside
    its own box (mirrored in x for MY and R180, in y for MX and R180)."""
    w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())

    def rect(m):
        x1, y1, x2, y2 = map(float, m.groups())
        if how in ("MY", "R180"):
            x1, x2 = w - x2, w - x1
        if how in ("MX", "R180"):
            y1, y2 = h - y2, h - y1
        return f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"
    return re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", rect, text)


# Pin B of the off-grid case is one position short in R180 only; the case
# placed in each orientation moves that shortfall to each orientation in turn.
SHORT_IN = {"R0": "R180", "MX": "MY", "MY": "MX", "R180": "R0"}


@pytest.mark.parametrize("placed", SHORT_IN)
@pytest.mark.parametrize("case,short", [("b_short_in_r180", True), ("b_enough_in_r180", False)])
def test_pin_access_one_pin_short_in_one_orientation(case, short, placed):
    text = _placed((CASES / "pinaccess" / f"{case}.lef").read_text(), placed)
    problems = pinaccess.check(text, "afpg_case", ["A", "B", "C"])
    o = SHORT_IN[placed]
    assert problems == ([f"afpg_case/B {o}: 1 on-grid Via1 position(s), need 2"] if short else [])
    found = pinaccess.counts(text, "afpg_case")
    assert found["B"][o] == (1 if short else 2), found
    others = {(pin, x): n for pin, per in found.items() for x, n in per.items() if (pin, x) != ("B", o)}
    assert len(others) == 11 and min(others.values()) >= 2, found


# The fewest positions over the orientations, on unequal counts with the
# fewest last (as written) and first (placed R180): B 2,2,2,1 and 1,2,2,2,
# A and C 3,2,3,2 and 2,3,2,3. The greatest, the first or the last would
# differ in one order or the other.
@pytest.mark.parametrize("placed,b_counts", [("R0", [2, 2, 2, 1]), ("R180", [1, 2, 2, 2])])
def test_pin_access_fewest_positions_either_order(placed, b_counts):
    text = _placed((CASES / "pinaccess" / "b_short_in_r180.lef").read_text(), placed)
    found = pinaccess.counts(text, "afpg_case")
    assert list(found["B"].values()) == b_counts, found
    assert pinaccess.fewest(found) == {"A": 2, "B": 1, "C": 2}


def test_nand9_area_per_input_at_or_below_the_static_chain():
    """The report's target (reports/cells.md): a NAND9 no larger per input
    than three kit nand4_1 and an or3_1, from the cells' LEF macros and the kit
    LEF as afpg.report_audit.cells reads them, never from the report's rows."""
    from afpg.report_audit import cells
    deep = {c: w for c, w in cells.truth().items() if w["inputs"] == 9}
    assert len(deep) == 2, sorted(deep)
    for c, w in deep.items():
        assert w["um2/input"] <= w["its um2/input"], (c, w)


KIT_STAGES = [["afpg.layout"], ["afpg.extract"], ["afpg.signoff.drc"], ["afpg.signoff.lvs"],
              ["afpg.signoff.xor"], ["afpg.charz.functional"], ["afpg.liberty"],
              ["afpg.signoff.abutment"], ["afpg.report"], ["afpg.conventional_report"],
              ["afpg.charz.sharing"]]
NO_CELL_ARG = ("afpg.report", "afpg.conventional_report", "afpg.charz.sharing")


@pytest.mark.parametrize("stage", KIT_STAGES, ids=lambda s: s[0])
def test_stage_without_kit_fails_loudly_and_writes_nothing(stage, tmp_path):
    root = tmp_path / "nokit"             # a PDK_ROOT that holds no kit
    root.mkdir()
    work = tmp_path / "work"
    work.mkdir()
    args = stage + ([] if stage[0] in NO_CELL_ARG else ["afpg_nand3_v2t3_1"])
    r = subprocess.run([sys.executable, "-m", *args], cwd=work, capture_output=True, text=True,
                       env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin",
                            "PDK_ROOT": str(root)})
    assert r.returncode == 1 and "nokit" in r.stderr, (r.returncode, r.stderr[-400:])
    assert "Traceback" not in r.stderr
    assert not any(work.iterdir()) and not any(root.iterdir())


@pytest.mark.parametrize("case,same", [("afpg_nand1_v2t1_1", True), ("afpg_nand1_v2t1_1_other", False)])
def test_twin_netlists(case, same):
    from afpg.charz import twin
    from afpg.spec import CellSpec
    t1, t3 = CellSpec("nand", 1, 1, "v2"), CellSpec("nand", 1, 3, "v2")
    d = CASES / "twin"
    if same:
        twin.check_same_circuit(t1, d / f"{case}.spice", t3, d / "afpg_nand1_v2t3_1.spice")
    else:
        with pytest.raises(twin.TwinMismatch):
            twin.check_same_circuit(t1, d / f"{case}.spice", t3, d / "afpg_nand1_v2t3_1.spice")


@pytest.mark.parametrize("how,named", [
    ("removed", "missing input"), ("emptied", "empty"), ("truncated", r"no \.ends|incomplete card"),
    ("unparsable", "line 2 does not parse"),
    ("m_card", "line 4: a card the twin check does not read")])
def test_twin_garbled_netlist_is_never_one_circuit(how, named, tmp_path):
    """The twin's netlist garbled: an error naming the file, never a pass
    (a line the check does not read could hide a difference)."""
    import shutil
    from afpg.charz import twin
    from afpg.inputs import InputError
    from afpg.spec import CellSpec
    from tools import garble
    t1, t3 = CellSpec("nand", 1, 1, "v2"), CellSpec("nand", 1, 3, "v2")
    d = CASES / "twin"
    net = tmp_path / "afpg_nand1_v2t3_1.spice"
    shutil.copy(d / net.name, net)
    if how == "m_card":        # a device as an M-card: ngspice reads it, the check would not
        lines = net.read_text().splitlines(keepends=True)
        net.write_text("".join(lines[:3] + ["M" + lines[3][1:]] + lines[4:]))
    else:
        garble(net, how)
    with pytest.raises((InputError, FileNotFoundError), match=named) as e:
        twin.check_same_circuit(t1, d / "afpg_nand1_v2t1_1.spice", t3, net)
    assert str(net) in str(e.value)


def test_twin_results_take_the_type1_pin_names():
    from afpg.charz import twin
    from afpg.spec import CellSpec
    t1, t3 = CellSpec("nand", 3, 1, "v2"), CellSpec("nand", 3, 3, "v2")
    res = {"cell": t3.name, "pincap": {"A1": 1, "PH3N": 2, "PH12": 3, "PH34": 4}}
    got = twin.rename_results(res, t1, t3)
    assert got["cell"] == t1.name and got["pincap"] == {"A1": 1, "PH1N": 2, "PH34": 3, "PH12": 4}


@pytest.mark.parametrize("gap,reaches", [(465, True), (470, False)])
def test_psd_reach_boundary(gap, reaches):
    """A pSD island `gap` nm from the left side (a pdiff grown by its 0.18)
    is extended to the side under 0.47 um (kit reach 0.16 + pSD.b 0.31) and
    left alone at 0.47, over its own y range."""
    from afpg.layout import prims
    geo = prims.Geometry("afpg_case", 4800, prims.H, ())
    geo.add("pdiff", gap + prims.PSD_PDIFF, 2200, 2000, 3000)
    prims.psd_to_sides(geo)
    want = [prims.Rect("PSD", 0, 2200 - prims.PSD_PDIFF, gap, 3000 + prims.PSD_PDIFF)]
    assert geo.hints == (want if reaches else [])


@pytest.mark.parametrize("shift,differs", [(0, False), (5, True)])
def test_twin_geometry_boundary(tmp_path, shift, differs):
    """A type-1 cell takes its twin's abutment result only when every shape
    matches: a Metal1 box 5 nm off is a difference, a text of another name
    is not (the DRC deck reads none)."""
    import klayout.db as db
    from afpg import tech
    from afpg.signoff.abutment import geometry_differs
    paths = []
    for name, dx, label in (("a", 0, "PH3N"), ("b", shift, "PH1N")):
        ly = db.Layout()
        ly.dbu = 0.001
        c = ly.create_cell(name)
        c.shapes(ly.layer(*tech.LAYERS["Metal1"])).insert(db.Box(100 + dx, 100, 400, 900))
        c.shapes(ly.layer(*tech.LAYERS["Metal1.text"])).insert(db.Text(label, 200, 200))
        paths.append(tmp_path / f"{name}.gds")
        ly.write(str(paths[-1]))
    diff = geometry_differs(paths[0], "a", paths[1], "b")
    assert diff == ([tech.LAYERS["Metal1"]] if differs else [])


# The LEF must hold all metal: a box on an edge of an obstruction (Metal1) or
# of a Metal2 one, flush with the edge, passes; 5 nm past it (the layout
# grid) fails, on each layer.
@pytest.mark.parametrize("layer,out_nm,ok", [("Metal1", 0, True), ("Metal1", 5, False),
                                             ("Metal2", 0, True), ("Metal2", 5, False)])
def test_lef_holds_all_metal_boundary(tmp_path, layer, out_nm, ok):
    import klayout.db as db
    from afpg import tech
    from afpg.signoff import lefcheck
    lef = CASES / "lefcheck" / "afpg_case.lef"
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("afpg_case")
    li = {n: ly.layer(*tech.LAYERS[n]) for n in ("Metal1", "Metal2", "Metal1.text", "prBoundary")}
    c.shapes(li["prBoundary"]).insert(db.Box(0, 0, 1920, 7560))
    c.shapes(li["Metal1"]).insert(db.Box(500, 1500, 760, 2300))
    c.shapes(li["Metal1.text"]).insert(db.Text("A1", 630, 1900))
    c.shapes(li["Metal1"]).insert(db.Box(1200, 600, 1360, 2600))
    c.shapes(li["Metal2"]).insert(db.Box(400, 4000, 1600, 4200))
    # the added box: right edge of the Metal1 strap, top edge of the Metal2 bar
    box = (db.Box(1200, 1000, 1360 + out_nm, 1200) if layer == "Metal1"
           else db.Box(1000, 4000, 1200, 4200 + out_nm))
    c.shapes(li[layer]).insert(box)
    gds = tmp_path / "afpg_case.gds"
    ly.write(str(gds))
    problems = lefcheck.check(gds, lef, "afpg_case")
    assert (not problems) == ok, problems
    if not ok:
        assert any(f"{layer} outside the LEF's pins and obstructions" in p for p in problems), problems


def _cdl(header: str) -> str:
    return (f".SUBCKT afpg_nand3_v2t3_1 {header}\n"
            "MT1 t1 A1 fb VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n.ENDS\n")


@pytest.mark.parametrize("header,ok", [
    ("A1 A2 A3 PH3N PH12 PH34 X VDD VSS", True),
    ("A2 A1 A3 PH3N PH12 PH34 X VDD VSS", False),        # two data ports
    ("PH3N A2 A3 A1 PH12 PH34 X VDD VSS", False),        # a data port and a clock
    ("A1 A2 A3 PH3N PH12 PH34 X VSS VDD", False),        # the supplies
    ("A1 A2 A3 PH3N PH12 PH34 X VDD", False),            # one port short
    ("A1 A2 A3 PH3N PH12 PH34 X VDD VSS EXTRA", False)])  # one too many
def test_cdl_port_order_against_verilog(tmp_path, header, ok):
    """The LVS stage's text line of defence: the .SUBCKT line in the
    Verilog model's port order, then VDD VSS."""
    from afpg.signoff import lvs
    p = tmp_path / "x.cdl"
    p.write_text(_cdl(header))
    r = lvs.check_port_order(p, "afpg_nand3_v2t3_1")
    assert r.passed == ok and r.compared, r.reasons


@pytest.mark.parametrize("text", ["", "* no subcircuit\n", _cdl("A1 A2").replace("afpg_nand3_v2t3_1", "other")])
def test_cdl_port_order_without_the_subckt_fails(tmp_path, text):
    from afpg.signoff import lvs
    p = tmp_path / "x.cdl"
    p.write_text(text)
    r = lvs.check_port_order(p, "afpg_nand3_v2t3_1")
    assert not r.passed and not r.compared and "no .SUBCKT" in r.reasons[0]
    assert not lvs.check_port_order(tmp_path / "missing.cdl", "afpg_nand3_v2t3_1").passed


NETGEN = ROOT / "tests" / "fixtures" / "netgen"


@pytest.mark.parametrize("report,reason", [
    ("match.out", None),
    ("subcell_property_error.out", "property errors"),   # final result alone says match
    ("port_swap.out", "failed pin matching")])
def test_netgen_verdict(report, reason):
    from afpg.signoff import lvs
    reasons = lvs.netgen_verdict(NETGEN / report)
    assert (reasons == []) if reason is None else any(reason in r for r in reasons), reasons


@pytest.mark.parametrize("cut", ["Final result", "Subcircuit summary"])
def test_netgen_verdict_on_a_truncated_report_fails(tmp_path, cut):
    from afpg.signoff import lvs
    text = (NETGEN / "match.out").read_text()
    p = tmp_path / "netgen.out"
    p.write_text(text[:text.index(cut)])
    assert lvs.netgen_verdict(p)
    assert lvs.netgen_verdict(tmp_path / "missing.out") == ["netgen report missing"]


def test_lvs_stage_without_its_inputs_compares_nothing_and_fails(tmp_path):
    """No GDS, no extraction, no CDL: every verdict of the stage is a
    failure that compared nothing, and no runner is started."""
    from afpg.signoff import lvs
    res = lvs.check("afpg_nand3_v2t3_1", tmp_path / "none.gds", tmp_path / "none.spice",
                    tmp_path / "none.cdl", tmp_path / "run")
    assert [r.tool for r in res] == ["ports", "klayout", "netgen"]
    assert all(not r.passed and not r.compared for r in res), [r.line() for r in res]
    assert all("missing input" in r.reasons[0] for r in res)


# The Verilog model's constraint figure is the table's middle entry (row
# len//2 of index_1, column len//2 of index_2), the table shaped by its
# template: on a 2x3 table the entry 5 of 1..6, and 2 with the values in the
# reverse order; rows and columns exchanged would give 4 / 3.
SETUP_A1 = '''            "1.159668, 0.969238, 0.632324", \\
            "1.533203, 1.350098, 0.991211" \\'''


@pytest.mark.parametrize("rows,middle", [(('"1, 2, 3", \\', '"4, 5, 6" \\'), 5.0),
                                         (('"6, 5, 4", \\', '"3, 2, 1" \\'), 2.0)])
def test_verilog_constraint_figure_is_the_middle_entry(rows, middle):
    from afpg import verilog
    from afpg.charz import libread
    text = (ROOT / "lib" / "lib" / "afpg_stdcell_typ_1p20V_25C.lib").read_text()
    assert text.count(SETUP_A1) >= 1
    lib = libread.parse(text.replace(SETUP_A1, f"            {rows[0]}\n            {rows[1]}", 1))
    fig = verilog.figures(lib, "afpg_nand3_v2t3_1")
    assert fig["inputs"]["A1"][("setup_rising", "rise_constraint")] == ("PH3N", middle)


# Nothing to check (afpg.signoff.drawn): a cell with nothing on the kit's
# drawing layers, or a library cell short of its topology's transistor
# gates, is refused before any gate judges it. Each term on its boundary:
# one drawn box passes where none, only the placement box, only labels, only
# a pin purpose, only the TEXT layer or content outside the top cell is
# refused; each library cell passes with one gate per device (GatPoly
# stripes over one Activ box) and is refused with one gate fewer.
NOTHING = "nothing drawn on the kit's drawing layers"


def _layout(top: str, *shapes, child=None):
    """A layout whose cell `top` holds `shapes` ((layer, datatype), box or text);
    `child`: shapes of a cell placed in top ("placed") or left unplaced."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)
    for ld, s in shapes:
        c.shapes(ly.layer(*ld)).insert(s)
    if child:
        how, inner = child
        k = ly.create_cell("afpg_case_child")
        for ld, s in inner:
            k.shapes(ly.layer(*ld)).insert(s)
        if how == "placed":
            c.insert(db.CellInstArray(k.cell_index(), db.Trans()))
    return ly


def _drawn_cases():
    import klayout.db as db
    from afpg import tech
    L = tech.LAYERS
    pr, m1 = (L["prBoundary"], db.Box(0, 0, 1920, 7560)), (L["Metal1"], db.Box(100, 100, 400, 400))
    label = (L["Metal1.text"], db.Text("A1", 200, 200))
    return [pytest.param((), None, NOTHING, id="empty"),
            pytest.param((pr,), None, NOTHING, id="boundary-only"),
            pytest.param((pr, label), None, NOTHING, id="boundary-and-label"),
            pytest.param((pr, (L["Metal1.pin"], m1[1])), None, NOTHING, id="pin-purpose-only"),
            pytest.param((pr, ((63, 0), m1[1])), None, NOTHING, id="TEXT-layer-only"),
            pytest.param((pr,), ("unplaced", (m1,)), NOTHING, id="content-outside-top"),
            pytest.param((pr, m1), None, None, id="one-drawn-box"),
            pytest.param((pr,), ("placed", (m1,)), None, id="one-box-in-a-placed-cell")]


@pytest.mark.parametrize("shapes,child,refused", _drawn_cases())
def test_drawn_refuses_a_cell_with_nothing_drawn(shapes, child, refused):
    from afpg.inputs import InputError
    from afpg.signoff import drawn
    ly = _layout("afpg_case", *shapes, child=child)
    if refused:
        with pytest.raises(InputError, match=refused):
            drawn.require(ly, "afpg_case", "case.gds")
    else:
        assert drawn.require(ly, "afpg_case", "case.gds") == ["Metal1"]


def _gates(top: str, n: int):
    """`top` with n GatPoly stripes across one Activ box: n transistor gates."""
    import klayout.db as db
    from afpg import tech
    stripes = [(tech.LAYERS["GatPoly"], db.Box(300 + 500 * k, 0, 430 + 500 * k, 1500)) for k in range(n)]
    return _layout(top, (tech.LAYERS["Activ"], db.Box(0, 500, 500 * n + 300, 1000)), *stripes)


@pytest.mark.parametrize("cell", [s.name for s in LIBRARY])
@pytest.mark.parametrize("short", [0, 1])
def test_drawn_holds_a_library_cell_to_its_devices(cell, short):
    from afpg.inputs import InputError
    from afpg.signoff import drawn
    from afpg.spec import parse_name
    from afpg.topology import build
    n = len(build(parse_name(cell)).devices)
    ly = _gates(cell, n - short)
    assert drawn.gate_count(ly, ly.cell(cell)) == n - short
    if short:
        with pytest.raises(InputError, match=rf"holds {n - 1} transistor gate\(s\) .*, its topology {n} devices"):
            drawn.require(ly, cell, "case.gds")
    else:
        assert drawn.require(ly, cell, "case.gds") == ["Activ", "GatPoly"]
    # the same layout under a name that is no library cell is held to the first term only
    ly.rename_cell(ly.cell(cell).cell_index(), "afpg_case")
    assert drawn.require(ly, "afpg_case", "case.gds") == ["Activ", "GatPoly"]


def test_drawn_reads_the_kit_layer_file():
    from afpg.signoff import drawn
    from afpg import tech
    layers = drawn.drawing_layers()
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD"):
        assert layers[tech.LAYERS[name]] == name
    assert not {(189, 0), (189, 4), (63, 0), tech.LAYERS["Metal1.pin"], tech.LAYERS["Metal1.text"]} & set(layers)
