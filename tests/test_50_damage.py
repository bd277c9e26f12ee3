"""Level 5: damaged copies. The one fixed list of damages (tests/damage,
plan()) on every cell, conventional ones included, each caught by the gate
that exists for it and for the damage's reason; the LVS tolerance cases on
both sides of each runner's limit; the controls pass."""
import pytest

from afpg.spec import LIBRARY
from conftest import make, prebuild

CELLS = [s.name for s in LIBRARY]


@pytest.fixture(scope="module", autouse=True)
def built():
    prebuild([f"build/{c}/damage.ok" for c in CELLS])


@pytest.mark.parametrize("cell", CELLS)
def test_damaged_copies_are_caught(cell):
    make(f"build/{cell}/damage.ok")


TWINS = ("afpg_nand3_v2t1_1", "afpg_nand3_v2t3_1")


@pytest.mark.parametrize("edit", [None, "label", "cdl", "lef"])
def test_twin_verdicts_taken_only_when_shown_equal(tmp_path, edit):
    """The type-1 cell takes its twin's DRC/LVS/LEF verdicts only while
    every view they read is the twin's renamed: a label 5 nm off, a W
    0.01 nm off in the CDL or a LEF pin 5 nm off stops it."""
    import shutil
    import klayout.db as db
    from tests.damage import twin
    t1, t3 = TWINS
    for c in TWINS:
        (tmp_path / c / "ext").mkdir(parents=True)
        for name in (f"{c}.gds", f"{c}.cdl", f"{c}.lef", f"ext/{c}.lvs.spice"):
            shutil.copy(f"build/{c}/{name}", tmp_path / c / name)
    own = tmp_path / t1
    if edit == "label":
        ly = db.Layout()
        ly.read(str(own / f"{t1}.gds"))
        text = next(s for li in ly.layer_indexes() for s in ly.cell(t1).shapes(li).each() if s.is_text())
        text.text = text.text.moved(5, 0)
        ly.write(str(own / f"{t1}.gds"))
    elif edit == "cdl":
        p = own / f"{t1}.cdl"
        p.write_text(p.read_text().replace("w=740.00n", "w=740.01n", 1))
    elif edit == "lef":
        p = own / f"{t1}.lef"
        from tests.damage.text import move_lef_pin
        p.write_text(move_lef_pin(p.read_text(), t1, "A1", 0.005))
    diff = twin.differences(t1, t3, tmp_path)
    assert bool(diff) == (edit is not None), diff


def test_twin_renaming_swaps_names_at_once():
    from tests.damage import twin
    ren = twin.renaming(*TWINS)
    assert twin.rename("X0 PH3N PH12 PH34 afpg_nand3_v2t3_1_ports A1", ren) == \
        "X0 PH1N PH34 PH12 afpg_nand3_v2t1_1_ports A1"
