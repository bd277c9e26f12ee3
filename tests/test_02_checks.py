"""Level 0: the checks themselves, on hand-made cases (tests/cases/), each
just inside and just past its limit; a run without the kit (the stated
timing against the block's SDC is in test_03_block_spec)."""
import pathlib
import subprocess
import sys

import pytest

from afpg.signoff import pinaccess
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("case,ok", [("two_positions", True), ("one_position", False)])
def test_pin_access_boundary(case, ok):
    # one_position is two_positions with the pin 5 nm shorter: the upper
    # Via1 loses its enclosure
    problems = pinaccess.check((CASES / "pinaccess" / f"{case}.lef").read_text(), "afpg_case")
    assert (not problems) == ok, problems


def test_nand9_area_per_input_at_or_below_the_static_chain():
    """The report's target (reports/cells.md): a NAND9 no larger per input
    than three kit nand4_1 and an or3_1."""
    from afpg import report
    for r in report.rows():
        if r["depth"] == report.TARGET_DEPTH:
            assert r["per_input"] <= r["chain_per_input"], r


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
