"""Level 0: the kit is there. A run without it reports `nokit` and fails."""
from afpg.tech import kit_missing


def test_kit_present():
    missing = kit_missing()
    assert not missing, missing  # message starts with "nokit:"
