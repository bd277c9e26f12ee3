"""Level 0: the four-phase discipline check (afpg.phasecheck) on netlists
written out in tests/cases/phasecheck/: trimmed copies of the block with one
mistake each, and legal twins just inside the rule the mistake breaks; the
block itself passes. Needs the kit Liberty only, no EDA tool."""
import re
import subprocess
import sys
import tomllib

import pytest

from afpg import phasecheck
from afpg.inputs import InputError
from afpg.tech import KIT_LIB_TYP, PDK_ROOT
from conftest import ROOT
from tools import garble, stage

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
    (["tests/cases/phasecheck/concatenation.v"], 1,
     "error: tests/cases/phasecheck/concatenation.v: line 9: concatenations are not supported"),
    (["tests/cases/phasecheck/no_such_file.v"], 1,
     "error: missing input tests/cases/phasecheck/no_such_file.v"),
    (["tests/cases/block/afpg_pipe.v", "--no-such-option"], 2, "error: unrecognized arguments"),
], ids=["block", "failing", "unparseable", "missing", "bad-option"])
def test_cli(args, rc, last):
    r = subprocess.run([sys.executable, "-m", "afpg.phasecheck", *args,
                        "--spec", "tests/cases/block/spec.toml"],
                       cwd=ROOT, capture_output=True, text=True)
    error = last.startswith("error:")
    out = (r.stderr if error else r.stdout).splitlines()
    assert r.returncode == rc and out and out[-1].startswith(last), (r.returncode, r.stdout, r.stderr)
    assert "Traceback" not in r.stderr
    if error:                                # one line, nothing on stdout
        assert len(out) == 1 and not r.stdout


# -- garbled inputs: each fails naming the file (and what it lacks) ----------

def _garbled(tmp_path, which, how):
    """A copy of the block netlist and spec, one of them garbled: main()'s
    error (it goes through afpg.cli.run as one line, exit 1)."""
    net, spec = tmp_path / "afpg_pipe.v", tmp_path / "spec.toml"
    net.write_text((BLOCK / "afpg_pipe.v").read_text())
    spec.write_text((BLOCK / "spec.toml").read_text())
    path = net if which == "netlist" else spec
    if how == "outputs dropped":
        spec.write_text(spec.read_text().split("[[outputs]]")[0] + "[limits]\n")
    else:
        garble(path, how)
    with pytest.raises((FileNotFoundError, InputError)) as e:
        phasecheck.main([str(net), "--spec", str(spec)])
    return path, str(e.value)


@pytest.mark.parametrize("how,says", [("removed", "missing input"), ("emptied", "empty"),
                                      ("truncated", "line"), ("unparsable", "line 2")])
def test_garbled_netlist(tmp_path, how, says):
    path, msg = _garbled(tmp_path, "netlist", how)
    assert msg.startswith(f"missing input {path}" if how == "removed" else f"{path}:") and says in msg, msg


@pytest.mark.parametrize("how,says", [("removed", "missing input"), ("emptied", "empty"),
                                      ("truncated", ""), ("unparsable", "line 2"),
                                      ("outputs dropped", "outputs")])
def test_garbled_spec(tmp_path, how, says):
    path, msg = _garbled(tmp_path, "spec", how)
    assert msg.startswith(f"missing input {path}" if how == "removed" else f"{path}:") and says in msg, msg


def test_netlist_without_library_cells_is_no_pass():
    text = "module afpg_pipe (a, y);\ninput a;\noutput y;\nsg13g2_inv_1 i (.A(a), .Y(y));\nendmodule\n"
    spec = {**SPEC, "outputs": [{"ports": ["y"], "may_change_in": [1]}],
            "inputs": [{"ports": ["a"], "changes_in": [1]}]}
    assert phasecheck.check(text, spec) == ["afpg_pipe: no library cell to check"]


@pytest.mark.parametrize("how", ["removed", "truncated"])
def test_kit_liberty_garbled(tmp_path, how):
    """The kit Liberty the check reads, from a kit root of its own."""
    lib = tmp_path / KIT_LIB_TYP.relative_to(PDK_ROOT)
    lib.parent.mkdir(parents=True)
    if how == "truncated":
        text = KIT_LIB_TYP.read_text()
        lib.write_text(text[:len(text) // 2])
    rc, out = stage("afpg.phasecheck", "tests/cases/block/afpg_pipe.v", "--spec",
                    "tests/cases/block/spec.toml", env={"PDK_ROOT": str(tmp_path)})
    assert rc == 1 and len(out.splitlines()) == 1 and str(lib) in out, out
    assert re.search("not found" if how == "removed" else rf"{lib}:\d+: ", out), out


def test_run_before_inputs_exist(tmp_path):
    """In an empty folder: exit 1, one line naming the netlist, nothing written."""
    rc, out = stage("afpg.phasecheck", "build/block/orfs/6_final.v", "--spec",
                    "tests/cases/block/spec.toml", cwd=tmp_path)
    assert rc == 1 and out == "error: missing input build/block/orfs/6_final.v (netlist)\n", out
    assert list(tmp_path.iterdir()) == []
