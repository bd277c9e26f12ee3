"""Level 2: the Liberty file reads in OpenSTA, one arc re-simulated lies on its
table, and the committed release agrees with a fresh run."""
from conftest import make


def test_arc_resimulation(cells):
    for c in cells:
        make(f"build/{c}/arc.ok")
