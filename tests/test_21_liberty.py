"""Level 2: one arc of each corner's Liberty re-simulated in ngspice lies within
5 % or 2 ps of its table."""
import pytest

from conftest import make


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_arc_resimulation(cells, corner):
    for c in cells:
        make(f"build/{c}/arc_{corner}.ok")
