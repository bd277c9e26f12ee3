"""Level 5: deliberately damaged copies are each caught by their check: every
damage class on the central cell, the two planted faults also on the deepest
type-1 cell (the Makefile's DAMAGE_ALL and DAMAGE_PLANTED)."""
from conftest import make


def test_damaged_copies_are_caught():
    make("damage")
