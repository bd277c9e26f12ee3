"""Level 2: the Magic-extracted netlist (with parasitics) computes NAND in
ngspice for all input vectors over several four-phase cycles, and agrees with
the Verilog model run in Icarus on the same stimulus, at typ and slow."""
import pytest

from conftest import make


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_extracted_matches_verilog(cells, corner):
    for c in cells:
        make(f"build/{c}/func_{corner}.ok")
