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
