"""Level 1: the central cells (both NAND3 types) through every per-cell gate:
kit DRC alone and abutted, LVS (KLayout strict and Netgen), LEF against GDS,
XOR against the kit, pin access, extracted simulation against the Verilog
model and Liberty arc re-simulation at typ and slow; then the abutment gate on
its boundary."""
import pytest

from afpg.spec import LIBRARY
from conftest import gate_cases, make, prebuild

CENTRAL = [s.name for s in LIBRARY if s.depth == 3]
# One cell of each placement (HS, conventional) built by a copy of afpg/ with
# the planted bug tests/patches/no_psd_reach.patch (no prims.psd_to_sides):
# beside the kit cells the abutment gate must turn red with pSD.b.
RED = [next(c for c in CENTRAL if f"_{v}" in c) for v in ("v2", "c4")]


@pytest.fixture(scope="module", autouse=True)
def built():
    prebuild(CENTRAL + [f"build/{c}/abutment_red.ok" for c in RED])


@pytest.mark.parametrize("cell,gate", gate_cases(CENTRAL))
def test_gate(cell, gate):
    make(f"build/{cell}/{gate}")


@pytest.mark.parametrize("cell", RED)
def test_abutment_red_with_planted_psd_bug(cell):
    make(f"build/{cell}/abutment_red.ok")
