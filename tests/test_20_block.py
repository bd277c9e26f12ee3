"""Level 2: the routed block, a legal four-phase pipeline of every library
cell, built by OpenROAD-flow-scripts from the release tree, with zero router
violations; the four-phase discipline check passes on its synthesized and
routed netlists; the flow's GDS passes kit DRC and LVS; OpenSTA meets setup
and hold at typ and slow and times every arc of every dynamic cell. Then the
STA gate's own boundary, on the routed block: one clock's setup or hold
slack at one corner just below zero fails naming corner, kind and clock, just
above passes, every other clock and corner judged and passing; a load just
past an output's max_capacitance fails and just inside passes; an SDC
without one clock leaves arcs untimed. The least slack, in sta.tcl and in
the gate, on unequal inputs in both orders."""
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from afpg.block import __main__ as block, blockspec, flow, sta
from afpg.charz import libread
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


def _sta(tmp_path, sdc_extra="", drop_clock=None, release=ROOT / "build/release"):
    """STA of the routed block with the block's SDC, changed as asked."""
    sdc = (CASES / "afpg_pipe.sdc").read_text()
    if drop_clock:
        sdc = re.sub(rf"^create_clock -name {drop_clock} .*$", "", sdc, flags=re.M)
        sdc = re.sub(rf"^.*-clock {drop_clock}\b.*$", "", sdc, flags=re.M)
    (tmp_path / "b.sdc").write_text(sdc + sdc_extra)
    spec = blockspec.read(CASES / "spec.toml")
    res, _, miss = block.run_sta(spec, flow.Flow(ROOT / "build/block/orfs", TOP),
                                 tmp_path / "b.sdc", tmp_path / "sta", release)
    return res, miss


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    """STA of the routed block as it is: it passes."""
    make("build/block/block.ok")
    res, miss = _sta(tmp_path_factory.mktemp("sta"))
    assert not miss, miss
    return res


@pytest.fixture(scope="module")
def worst(base):
    return base["slack"] | {"cap": base["cap_worst"]}


def test_corner_slack_is_least_of_its_clocks(base):
    """Each `slack <corner> <kind>` line is the least of its `clock_slack`
    lines (a clock with no path left out), on the real run."""
    for (c, kind), s in base["slack"].items():
        of_clock = [v for (cc, k, _), v in base["clock_slack"].items() if (cc, k) == (c, kind)]
        assert len(of_clock) == len(base["clocks"])
        assert s is not None and s == min(v for v in of_clock if v is not None), (c, kind, of_clock)


def raised(text: str, cell: str, clock: str, kind: str, d: float) -> str:
    """Liberty text with every `kind` (setup / hold) constraint table of
    `cell` related to `clock` raised by d ns (its index left alone)."""
    out, in_cell, rel, typ, in_table = [], False, None, "", False
    for line in text.splitlines(keepends=True):
        s = line.strip()
        if s.startswith("cell ("):
            in_cell = s == f"cell ({cell}) {{"
        elif s == "timing () {":
            rel, typ = None, ""
        elif s.startswith("related_pin :"):
            rel = s.split('"')[1]
        elif s.startswith("timing_type :"):
            typ = s.split(":")[1].strip(" ;")
        elif s.startswith(("rise_constraint (", "fall_constraint (")):
            in_table = in_cell and rel == clock and typ.startswith(kind + "_")
        elif s == "}":
            in_table = False
        elif in_table and s.startswith('"'):
            row = ", ".join(f"{float(x) + d:.6f}" for x in s.strip('"\\, ').split(","))
            line = line[:line.index('"')] + f'"{row}"' + line[line.rindex('"') + 1:]
        out.append(line)
    return "".join(out)


def raised_tables(before: str, after: str) -> dict:
    """(cell, pin, timing type, related pin, rise/fall) -> the amount each
    entry of that constraint table went up; tables that stayed are left out."""
    libs = [libread.parse(t) for t in (before, after)]
    out = {}
    for cell in libs[0].find("cell"):
        cell_after = libs[1].one("cell", cell.args[0])
        for pin in cell.find("pin"):
            old = libread.constraint_tables(cell, pin.args[0], libs[0])
            new = libread.constraint_tables(cell_after, pin.args[0], libs[1])
            assert old.keys() == new.keys()
            for (typ, cons), (rel, tab) in old.items():
                ups = {round(b - a, 6) for ra, rb in zip(tab["values"], new[(typ, cons)][1]["values"])
                       for a, b in zip(ra, rb)}
                if ups != {0.0}:
                    out[(cell.args[0], pin.args[0], typ, rel, cons)] = ups
    return out


# One clock of one kind at one corner just past / inside zero, every other
# clock, kind and corner passing. An SDC uncertainty on one clock moves it at
# both corners, so it reaches zero at the corner where that clock has less
# slack of that kind (setup: slow, hold: typ); the other way round, the
# Liberty of one cell at that corner has its tables related to the clock
# raised (the worst path to the clock goes through that cell's arcs).
ONE_CLOCK = [("setup", "slow", "PH2", None), ("hold", "slow", "PH34", "afpg_nand9_v2t3_1"),
             ("hold", "typ", "PH4", None), ("setup", "typ", "PH4", "afpg_nand3_c4t3_1")]
LIB = "afpg_stdcell_{}.lib"


@pytest.mark.parametrize("kind,corner,clock,cell", ONE_CLOCK)
@pytest.mark.parametrize("margin,fails", [(-0.002, False), (0.002, True)])
def test_one_clock_slack_boundary(tmp_path, base, kind, corner, clock, cell, margin, fails):
    """The clock's slack moved to -margin: just past (-2 ps) is one miss
    naming corner, kind and clock; just inside (+2 ps) passes; every other
    clock at every corner keeps its slack, judged and positive."""
    cs = base["clock_slack"]
    u = float(f"{cs[(corner, kind, clock)] + margin:.4f}")
    moved = {(corner, kind, clock): -margin}
    if cell is None:
        res, miss = _sta(tmp_path, f"\nset_clock_uncertainty -{kind} {u:.4f} [get_clocks {clock}]\n")
        for c in ("typ", "slow"):
            if c != corner:
                moved[(c, kind, clock)] = cs[(c, kind, clock)] - u
    else:
        liberty = blockspec.read(CASES / "spec.toml")["corners"][corner]["liberty"]
        insts = [i for i, m in block.masters(flow.Flow(ROOT / "build/block/orfs", TOP).final_v, TOP).items()
                 if m == cell]
        arcs = {a: s for a, s in base["arcs"].items()
                if a[0] == corner and a[1] in insts and a[3] == clock and a[4].startswith(kind + "_")}
        assert arcs and min(arcs.values()) == cs[(corner, kind, clock)], \
            f"the worst {kind} path to {clock} at {corner} is not through {cell}: {arcs}"
        release = tmp_path / "release"
        shutil.copytree(ROOT / "build/release/lib", release / "lib")
        lib = release / "lib" / LIB.format(liberty)
        before = lib.read_text()
        lib.write_text(raised(before, cell, clock, kind, u))
        ups = raised_tables(before, lib.read_text())
        assert {k[:4] for k in ups} == {(cell, a[2], a[4], clock) for a in arcs}, ups
        assert all(v == {round(u, 6)} for v in ups.values()), ups
        res, miss = _sta(tmp_path, release=release)
        for a, s in arcs.items():
            assert res["arcs"][a] == pytest.approx(s - u, abs=1.5e-4), a
    assert set(res["clock_slack"]) == set(cs)
    for key, s in res["clock_slack"].items():
        want = moved.get(key, cs[key])
        if want is None:
            assert s is None, key
        else:
            assert s == pytest.approx(want, abs=1.5e-4), key
            assert key == (corner, kind, clock) or s > 0, key
    assert miss == ([f"{kind} slack at {corner}, clock {clock}: {res['clock_slack'][(corner, kind, clock)]} ns"]
                    if fails else []), miss


@pytest.mark.parametrize("numbers", [[0.5, -0.25, 3.0], [3.0, -0.25, 0.5]])
def test_least_tcl(tmp_path, numbers):
    """sta.tcl's least over a list, in OpenSTA's own Tcl: the least, not the
    greatest, the first or the last; "none" for no number."""
    script = tmp_path / "least.tcl"
    script.write_text(f"source {ROOT / 'afpg/block/least.tcl'}\n"
                      f"puts [least {{{' '.join(map(str, numbers))}}}]\nputs [least {{}}]\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert r.returncode == 0 and r.stdout.split() == ["-0.25", "none"], r.stdout + r.stderr


@pytest.mark.parametrize("values", [[0.46, None, -0.1, 4.18], [4.18, -0.1, None, 0.46]])
def test_least_py(values):
    assert sta.least(values) == -0.1
    assert sta.least([None, None]) is None


def _res(slack, clock_slack):
    return {"rc": 0, "log": [], "problems": [], "arcs": {}, "arc_count": 0, "cap": [],
            "cap_worst": ("x/X", 0.001), "slack": {("slow", "setup"): slack, ("slow", "hold"): 1.0},
            "clock_slack": {("slow", "setup", k): v for k, v in clock_slack}
            | {("slow", "hold", "PH2"): 1.0}}


@pytest.mark.parametrize("order", [1, -1])
def test_slack_misses_on_unequal_clocks(order):
    """Clocks at 0.3, -0.1 and none, in either order: the corner's slack must
    be the least (-0.1), and the clock below zero is the one named."""
    clocks = [("PH2", 0.3), ("PH4", -0.1), ("PH12", None)][::order]
    assert sta.misses(_res(-0.1, clocks), ["slow"]) == ["setup slack at slow, clock PH4: -0.1 ns"]
    assert sta.misses(_res(0.3, clocks), ["slow"]) == [
        "setup slack at slow: 0.3 ns, the least of its clocks' is -0.1 ns",
        "setup slack at slow, clock PH4: -0.1 ns"]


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
