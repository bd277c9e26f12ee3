"""Level 0: the XOR against the kit, on layouts made here from the kit's own
cells (the kit GDS only read; nothing of it kept in the project). A layer
5 nm off (the layout grid) is the smallest change past "equal"."""
import klayout.db as db
import pytest

from afpg import tech
from afpg.signoff import xor
from planted import patched_copy
from tools import stage

LAYERS = ("Activ", "GatPoly", "Metal1")
H = 3780                                   # the kit's row
NAND2, NOR2 = "sg13g2_nand2_1", "sg13g2_nor2_1"      # 1.92 um wide, neither symmetric


@pytest.fixture(scope="module")
def kit():
    ly = db.Layout()
    ly.read(str(tech.KIT_GDS))
    return ly


def layout(kit, placed, extra=()):
    """Cell afpg_case holding each (kit cell, db.Trans, layers moved 5 nm
    right) of `placed`, flattened, with its prBoundary, plus `extra` (layer,
    db.Box) shapes of its own."""
    ly = db.Layout()
    ly.dbu = kit.dbu
    case = ly.create_cell("afpg_case")
    for name, t, moved in placed:
        src = kit.cell(name)
        for layer in LAYERS + ("prBoundary",):
            r = db.Region(src.begin_shapes_rec(kit.layer(*tech.LAYERS[layer]))).transformed(t)
            case.shapes(ly.layer(*tech.LAYERS[layer])).insert(r.moved(5 if layer in moved else 0, 0))
    for layer, box in extra:
        case.shapes(ly.layer(*tech.LAYERS[layer])).insert(box)
    return ly, case


def found(kit, placed, extra=()):
    return xor.found_in_kit(*layout(kit, placed, extra), kit)


def test_the_layers_compared():
    assert xor.COMPARED == LAYERS


# A copy only when Activ, GatPoly and Metal1 all equal the kit cell's: one
# layer equal and the others 5 nm off, all equal but one, each layer in turn;
# all equal at the kit's origin, and a site (0.48 um) over, read from a GDS.
@pytest.mark.parametrize("moved,whole", (
    [pytest.param(tuple(x for x in LAYERS if x != n), False, id=f"only-{n}-equal") for n in LAYERS]
    + [pytest.param((n,), False, id=f"all-but-{n}-equal") for n in LAYERS]
    + [pytest.param((), True, id="all-equal")]))
@pytest.mark.parametrize("site", [0, 480])
def test_copy_only_when_every_layer_equals(tmp_path, kit, moved, whole, site):
    ly, _ = layout(kit, [(NAND2, db.Trans(site, 0), moved)])
    gds = tmp_path / "afpg_case.gds"
    ly.write(str(gds))
    assert xor.equal_kit_cells(gds, "afpg_case", kit) == ([(NAND2, "R0", "whole")] if whole else [])


# Every orientation, at an offset that is neither the origin nor a site: the
# copy is found and named by its orientation; one layer 5 nm off is no copy.
# The orientations are this test's own list (KLayout's names in comments), so
# that one dropped from the gate is a failure here, not a case fewer.
ORIENTED = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180,
            "R90": db.Trans.R90, "R270": db.Trans.R270,
            "MXR90": db.Trans.M45,             # (x, y) -> (y, x)
            "MYR90": db.Trans.M135}            # (x, y) -> (-y, -x)


@pytest.mark.parametrize("orient", ORIENTED)
@pytest.mark.parametrize("moved", [(), ("off",)], ids=["equal", "one-layer-off"])
def test_found_in_every_orientation(kit, orient, moved):
    off = LAYERS[list(ORIENTED).index(orient) % 3]
    t = db.Trans(ORIENTED[orient], 1005, -2010)
    got = found(kit, [(NAND2, t, (off,) if moved else ())])
    assert got == ([] if moved else [(NAND2, orient, "whole")])


# A double-height cell of two kit cells, as the library lays its rows (the
# lower in R0, the upper MX above it): each row is found on its own; a row
# with one layer 5 nm off is not, while the other row still is.
LOWER = (NAND2, "R0", "part: its box at (0.000, 0.000) um")
UPPER = (NOR2, "MX", "part: its box at (0.000, 3.780) um")


@pytest.mark.parametrize("off_row,layer", [(None, None)] + [(row, n) for row in ("lower", "upper", "both")
                                                             for n in LAYERS])
def test_double_row_each_row_found(kit, off_row, layer):
    def moved(row):
        return (layer,) if off_row in (row, "both") else ()
    got = found(kit, [(NAND2, db.Trans(0, 0), moved("lower")),
                      (NOR2, db.Trans(db.Trans.M0, 0, 2 * H), moved("upper"))])
    want = [hit for hit, row in ((LOWER, "lower"), (UPPER, "upper")) if off_row not in (row, "both")]
    assert got == want


# A kit cell beside shapes of the library's own: a bar flush with the kit
# cell's box, outside it, leaves the kit cell found; the same bar 5 nm into
# the box (where the kit cell has nothing on the bar's layer) does not. Each
# side in turn; the bar on the first compared layer clear there.
W = 1920


def _bar(kit, side, into):
    """(layer, box): a 200 nm wide, 400 nm deep bar outside `side` of the kit
    nand2's box, reaching `into` nm inside, where that layer has nothing."""
    src = kit.cell(NAND2)
    for layer in ("Metal1", "GatPoly", "Activ"):
        drawn = db.Region(src.begin_shapes_rec(kit.layer(*tech.LAYERS[layer])))
        for a in range(400, (H if side in ("left", "right") else W) - 600, 50):
            bar = {"left": db.Box(-400, a, into, a + 200), "right": db.Box(W - into, a, W + 400, a + 200),
                   "bottom": db.Box(a, -400, a + 200, into), "top": db.Box(a, H - into, a + 200, H + 400)}[side]
            if (drawn & db.Region(bar)).is_empty() and (drawn & db.Region(bar.enlarged(5, 5))).is_empty():
                return layer, bar
    raise AssertionError(f"no clear place on the {side} of {NAND2}")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("into,is_found", [(0, True), (5, False)])
def test_part_window_edge(kit, side, into, is_found):
    got = found(kit, [(NAND2, db.Trans(0, 0), ())], [_bar(kit, side, into)])
    assert got == ([(NAND2, "R0", "part: its box at (0.000, 0.000) um")] if is_found else [])


# A kit cell with no transistor gate is anchored on an Activ shape clear of
# its box (antennanp: diodes only), one with neither on its poly (the fill
# cells): each found as both rows of a double row, and whole.
@pytest.mark.parametrize("cell", ["sg13g2_antennanp", "sg13g2_fill_2"])
def test_cells_without_gates(kit, cell):
    got = found(kit, [(cell, db.Trans(0, 0), ()), (cell, db.Trans(db.Trans.M0, 0, 2 * H), ())])
    assert got == [(cell, "R0", "part: its box at (0.000, 0.000) um"),
                   (cell, "MX", "part: its box at (0.000, 3.780) um")]
    assert found(kit, [(cell, db.Trans(5, 5), ())]) == [(cell, "R0", "whole")]


# The gate's self-check proves each run that it can fail: a copy of afpg/
# with a deliberate test bug (tests/patches/) that loses orientations or
# parts makes it report itself BROKEN and fail, on a layout that passes
# unpatched; a layout named by --gds leaves no report in build/.
@pytest.mark.parametrize("bug", [None, "xor_r0_only", "xor_whole_only"])
def test_self_check_fails_the_gate_when_the_search_is_lost(tmp_path, kit, bug):
    ly, _ = layout(kit, [(NAND2, db.Trans(0, 0), ("Metal1",))])
    gds = tmp_path / "afpg_case.gds"
    ly.write(str(gds))
    kw = {"pythonpath": patched_copy(bug, tmp_path / "src")} if bug else {}
    rc, out = stage("afpg.signoff.xor", "afpg_case", "--gds", gds, cwd=tmp_path, **kw)
    assert "equal to kit cells: none" in out, out[-800:]
    if bug:
        assert rc == 1 and "BROKEN (the check cannot fail)" in out and "verdict: FAIL" in out, out[-800:]
    else:
        assert rc == 0 and "-> ok" in out and "verdict: PASS" in out, out[-800:]
    assert not (tmp_path / "build").exists()
