"""Level 2: the committed release tree (lib/) agrees with a fresh build: LEF and
CDL to the letter, Liberty within 1 % or 0.5 ps, Verilog from the Liberty,
every Liberty read by OpenSTA."""
from conftest import make


def test_committed_release_matches_fresh_build():
    make("build/release.ok")
