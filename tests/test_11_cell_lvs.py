"""Level 1: the layout matches the schematic written from the topology (kit
KLayout LVS, strict ports)."""
from conftest import make


def test_lvs(cells):
    for c in cells:
        make(f"build/{c}/lvs.ok")
