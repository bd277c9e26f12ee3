"""Level 2: the routed block, a legal four-phase pipeline of every library
cell, built by OpenROAD-flow-scripts from the release tree, with zero router
violations; the four-phase discipline check passes on its synthesized and
routed netlists; the flow's GDS passes kit DRC and LVS; OpenSTA meets setup
and hold at typ and slow and times every arc of every dynamic cell. Then the
STA gate's own boundary, on the routed block: a slack just below zero fails
and just above passes, a load just past an output's max_capacitance fails
and just inside passes; an SDC without one clock leaves arcs untimed."""
import re
import subprocess
import sys
import tomllib

import pytest

from afpg.block import __main__ as block, blockspec, flow
from afpg.spec import LIBRARY
from conftest import ROOT, make

CASES = ROOT / "tests/cases/block"
TOP = blockspec.read(CASES / "spec.toml")["design"]


def test_block_netlist_uses_every_cell():
    used = set(block.masters(CASES / "afpg_pipe.v", TOP).values())
    missing = [s.name for s in LIBRARY if s.name not in used]
    assert not missing, f"library cells missing from the block: {missing}"


def test_block_names_differ_beyond_case():
    """The LVS schematic is SPICE, which is blind to case: d1 and D1 would be
    one net there and two in the layout."""
    text = (CASES / "afpg_pipe.v").read_text()
    code = re.sub(r"\.\w+\s*\(", "(", re.sub(r"//.*", "", text))   # drop pin names
    names = set(re.findall(r"\b[A-Za-z_]\w*\b", code))
    clash = sorted(n for n in names if n != n.lower() and n.lower() in names)
    assert not clash, f"names equal but for case: {clash}"


def test_routed_block():
    make("build/block/block.ok")


def _phasecheck(netlist):
    return subprocess.run([sys.executable, "-m", "afpg.phasecheck", str(netlist),
                           "--spec", str(CASES / "spec.toml")], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("stage", ["synth_v", "final_v"])
def test_phasecheck_command_on_flow_netlists(stage):
    make("build/block/block.ok")
    r = _phasecheck(getattr(flow.Flow(ROOT / "build/block/orfs", TOP), stage))
    assert r.returncode == 0 and "PASS" in r.stdout, r.stdout + r.stderr


def test_phasecheck_catches_swapped_clocks_in_routed_netlist(tmp_path):
    """ub3's PH12 and PH34 nets swapped in the flow's own netlist: exit 1,
    both pins named."""
    make("build/block/block.ok")
    text = flow.Flow(ROOT / "build/block/orfs", TOP).final_v.read_text()
    inst = re.search(r"afpg_nand3_v2t3_1 ub3 \((.*?)\);", text, re.S)
    pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", inst.group(1)))
    swapped = inst.group(0).replace(f".PH12({pins['PH12']})", ".PH12(@)") \
                           .replace(f".PH34({pins['PH34']})", f".PH34({pins['PH12']})") \
                           .replace(".PH12(@)", f".PH12({pins['PH34']})")
    (tmp_path / "bad.v").write_text(text.replace(inst.group(0), swapped))
    r = _phasecheck(tmp_path / "bad.v")
    assert r.returncode == 1, r.stdout + r.stderr
    assert "ub3/PH12" in r.stdout and "ub3/PH34" in r.stdout, r.stdout


def _sta(tmp_path, sdc_extra="", drop_clock=None):
    """STA of the routed block with the block's SDC, changed as asked."""
    sdc = (CASES / "afpg_pipe.sdc").read_text()
    if drop_clock:
        sdc = re.sub(rf"^create_clock -name {drop_clock} .*$", "", sdc, flags=re.M)
        sdc = re.sub(rf"^.*-clock {drop_clock}\b.*$", "", sdc, flags=re.M)
    (tmp_path / "b.sdc").write_text(sdc + sdc_extra)
    spec = blockspec.read(CASES / "spec.toml")
    res, _, miss = block.run_sta(spec, flow.Flow(ROOT / "build/block/orfs", TOP),
                                 tmp_path / "b.sdc", tmp_path / "sta", ROOT / "build/release")
    return res, miss


@pytest.fixture(scope="module")
def worst(tmp_path_factory):
    make("build/block/block.ok")
    res, miss = _sta(tmp_path_factory.mktemp("sta"))
    assert not miss, miss
    return res["slack"] | {"cap": res["cap_worst"]}


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("margin,fails", [(-0.002, False), (0.002, True)])
def test_slack_gate_boundary(tmp_path, worst, kind, margin, fails):
    """A clock uncertainty of the worst slack at typ +- 2 ps moves that slack
    to -+ 2 ps: only the negative one is a miss."""
    u = worst[("typ", kind)] + margin
    res, miss = _sta(tmp_path, f"\nset_clock_uncertainty -{kind} {u:.4f} [all_clocks]\n")
    assert res["slack"][("typ", kind)] == pytest.approx(-margin, abs=1e-3)
    assert any(m.startswith(f"{kind} slack at typ") for m in miss) == fails, miss


@pytest.mark.parametrize("margin,fails", [(-0.0001, False), (0.0001, True)])
def test_capacitance_gate_boundary(tmp_path, worst, margin, fails):
    """The output nearest its max_capacitance (the spec's), its net loaded to
    that limit -+ 0.1 fF in all."""
    pin, _ = worst["cap"]
    limit = tomllib.loads((CASES / "spec.toml").read_text())["limits"]["max_capacitance"]
    net = f"[get_nets -of_objects [get_pins {pin}]]"
    _, miss = _sta(tmp_path, f"\nset_load -subtract_pin_load {limit + margin:.5f} {net}\n")
    assert any(m.startswith("max capacitance") for m in miss) == fails, miss


@pytest.mark.parametrize("clock,arc", [
    ("PH34", ("typ", "ub3", "A1", "PH34", "hold_falling")),      # a constraint arc
    ("PH3N", ("typ", "ub3", "X", "PH3N", "rising_edge"))])       # a clock-to-X arc
def test_untimed_arc_fails(tmp_path, worst, clock, arc):
    """Without one clock, the arcs related to its pins have no path: the gate
    names them."""
    res, miss = _sta(tmp_path, drop_clock=clock)
    assert res["arcs"][arc] is None
    assert any(m.startswith("untimed arcs") for m in miss), miss
