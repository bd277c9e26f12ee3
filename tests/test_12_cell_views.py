"""Level 1: the LEF agrees with the GDS, and no cell equals a kit cell."""
from conftest import make


def test_lef_matches_gds(cells):
    for c in cells:
        make(f"build/{c}/lefcheck.ok")


def test_no_cell_equals_a_kit_cell(cells):
    for c in cells:
        make(f"build/{c}/xor.ok")
