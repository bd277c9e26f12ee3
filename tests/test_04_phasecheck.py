"""Level 0: the four-phase discipline check (afpg.phasecheck) on hand-written
netlists (tests/cases/phasecheck/): trimmed copies of the block with one
mistake each, and legal twins just inside the rule the mistake breaks; the
block itself passes. Needs the kit Liberty only, no EDA tool."""
import subprocess
import sys
import tomllib

import pytest

from afpg import phasecheck
from afpg.tech import KIT_LIB_TYP
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "phasecheck"
BLOCK = ROOT / "tests" / "cases" / "block"
SPEC = tomllib.loads((BLOCK / "spec.toml").read_text())

# case -> its violations in output order, each as (what it names first, a
# piece of the line that says why); an empty list: the case passes.
EXPECT = {
    "t3_to_t3": [("ub3/A1", "<- ua3/X (afpg_nand3_v2t3_1, type 3, changes in 3,4)")],
    "t1_to_t1": [("ub3/A2", "<- ua3/X (afpg_nand3_v2t1_1, type 1, changes in 1,2)")],
    "t3_inv_buf_t3": [("ub3/A3", "<- ba3/A..X (sg13g2_buf_1) <- ia3/A..Y (sg13g2_inv_1) <- ua3/X")],
    "clock_swap": [("ub3/PH12", "<- PH34 (clock port, carries PH34)"),
                   ("ub3/PH34", "<- PH12 (clock port, carries PH12)")],
    "data_from_clock": [("ub3/A2", "<- PH12 (clock port)")],
    "clock_inverter": [("ub3/PH3N", "ci_ph3n/Y (sg13g2_inv_1, not a buffer)")],
    "clock_two_buffers": [],
    "conventional_a1_from_t3": [],
    "conventional_a2_from_t3": [("uk1/A2", "may change in 1) <- ub3/X")],
    "conventional_a2_phase1": [],
    "conventional_a2_phases12": [("uk1/A2", "<- E1 (input port, changes in 1,2)")],
    "not_phased": [("u9", "unknown cell"), ("ub3/A1", "r1/Q (sg13g2_dfrbpq_1, sequential)"),
                   ("ub3/A2", "net nc (undriven)"), ("ub3/A3", "(sg13g2_inv_1, loop)")],
    "yosys_style": [],
}
UNREADABLE = {"concatenation": "line 9: concatenations are not supported"}


@pytest.fixture(autouse=True)
def kit_liberty():
    if not KIT_LIB_TYP.exists():
        pytest.fail(f"nokit: {KIT_LIB_TYP} not found", pytrace=False)


def test_every_case_has_an_expectation():
    assert sorted(p.stem for p in CASES.glob("*.v")) == sorted([*EXPECT, *UNREADABLE])


@pytest.mark.parametrize("case", EXPECT)
def test_case(case):
    got = phasecheck.check((CASES / f"{case}.v").read_text(), SPEC)
    assert [v.split()[0] for v in got] == [pin for pin, _ in EXPECT[case]], got
    for v, (_, why) in zip(got, EXPECT[case]):
        assert why in v, v


def test_block_passes():
    assert phasecheck.check((BLOCK / "afpg_pipe.v").read_text(), SPEC, top="afpg_pipe") == []


def test_unreadable_netlist_names_the_line():
    with pytest.raises(phasecheck.NetlistError, match=UNREADABLE["concatenation"]):
        phasecheck.check((CASES / "concatenation.v").read_text(), SPEC)


@pytest.mark.parametrize("args,rc,last", [
    (["tests/cases/block/afpg_pipe.v", "--top", "afpg_pipe"], 0,
     "phasecheck: tests/cases/block/afpg_pipe.v: PASS (9 cells, 45 data pins, 25 clock pins checked)"),
    (["tests/cases/phasecheck/t3_to_t3.v"], 1,
     "phasecheck: 1 violation in tests/cases/phasecheck/t3_to_t3.v"),
    (["tests/cases/phasecheck/concatenation.v"], 2,
     "error: tests/cases/phasecheck/concatenation.v: line 9: concatenations are not supported"),
    (["tests/cases/phasecheck/no_such_file.v"], 2, "error: cannot read input"),
], ids=["block", "failing", "unparseable", "missing"])
def test_cli(args, rc, last):
    r = subprocess.run([sys.executable, "-m", "afpg.phasecheck", *args,
                        "--spec", "tests/cases/block/spec.toml"],
                       cwd=ROOT, capture_output=True, text=True)
    out = (r.stdout if rc < 2 else r.stderr).splitlines()
    assert r.returncode == rc and out and out[-1].startswith(last), (r.returncode, r.stdout, r.stderr)
    assert "Traceback" not in r.stderr
    if rc == 2:                              # one line, nothing on stdout
        assert len(out) == 1 and not r.stdout
