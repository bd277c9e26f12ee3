"""Level 5: deliberately damaged copies are each caught by their check."""
from conftest import make


def test_damaged_copies_are_caught(cells):
    for c in cells:
        make(f"build/{c}/damage.ok")
