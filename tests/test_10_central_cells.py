"""Level 1: the central cells (both NAND3 types) through every per-cell gate:
kit DRC alone and abutted, LVS (KLayout strict and Netgen), LEF against GDS,
XOR against the kit, pin access, extracted simulation against the Verilog
model and Liberty arc re-simulation at typ and slow."""
import pytest

from afpg.spec import LIBRARY
from conftest import gate_cases, make, prebuild

CENTRAL = [s.name for s in LIBRARY if s.depth == 3]


@pytest.fixture(scope="module", autouse=True)
def built():
    prebuild(CENTRAL)


@pytest.mark.parametrize("cell,gate", gate_cases(CENTRAL))
def test_gate(cell, gate):
    make(f"build/{cell}/{gate}")
