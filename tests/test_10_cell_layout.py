"""Level 1: the drawn cell passes the kit DRC (full deck, --no_density), alone
and in an abutment array with itself and kit sg13g2_inv_1 cells."""
from conftest import make


def test_drc_cell(cells):
    for c in cells:
        make(f"build/{c}/drc.ok")


def test_drc_abutment_array(cells):
    for c in cells:
        make(f"build/{c}/abutment.ok")
