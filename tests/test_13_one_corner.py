"""Level 1 (after the central cells): the two per-corner benches of a cell,
the functional run and the arc re-simulation, with one corner only just past
its limit while the other passes, and the same case just inside, where both
pass; then the arc tolerance max(5 %, 2 ps) on either of its two terms being
the larger; then the arc check on the Liberty in other units. Every input is a copy in tmp_path; the build is read only."""
import os
import re
import subprocess
import sys

import pytest

from afpg import tech
from afpg.charz import arccheck
from afpg.charz.functional import VALID, vector_order
from afpg.spec import parse_name
from conftest import ROOT, make
from liberty_units import relabel, restate
from planted import patched_copy
from tools import stage

CELL = "afpg_nand3_v2t3_1"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
B = ROOT / "build"
PEX = B / CELL / "ext" / f"{CELL}.pex.spice"
MODEL = B / CELL / f"{CELL}.v"
LIB = {k: B / CELL / f"{CELL}__{k}.lib" for k in (TYP, SLOW)}
CYCLES = len(vector_order(parse_name(CELL).depth))
BAND = 0.02  # of VDD: how near the limit "just past" and "just inside" must lie


@pytest.fixture(scope="module", autouse=True)
def built():
    for target in (PEX, MODEL, *LIB.values()):
        make(str(target.relative_to(ROOT)))


# ---- functional bench: slow only failing ---------------------------------------
# The damage: a capacitor from X to VSS added to a copy of the extracted
# netlist (extra wire on the output). It slows the evaluation at every corner,
# the slow corner's weaker devices the most. The two values below are the
# bracket left after 7 bisection steps between 0 fF (slow passes) and 20 fF
# (slow fails), printed by `python3 tests/bisect_slow_only.py --lo 0 --hi 20
# --steps 7` (worst slow sample, cycle 0 at the end of its evaluation: 2 mV
# past the band and 3 mV inside it). The test asserts that the worst slow
# sample of each lies on its side of the limit by at least one printed step
# (1 mV) and within BAND of it, so a drift of the bench or the models shows.
DAMAGE_FF = {"just_past": 10.4688, "just_inside": 10.3125}
LINE = re.compile(r"^  cycle +(\d+) \S+ want X=([01]) spice=\S+ \(([-\d. ]+) V\) "
                  r"verilog=\S+ (ok|MISMATCH)$", re.M)


def damaged_netlist(dst, ff: float):
    """A copy of the extraction with CDAMAGE (ff femtofarads, X to VSS)."""
    text = PEX.read_text()
    end = text.lower().rindex(".ends")
    dst.write_text(text[:end] + f"CDAMAGE X VSS {ff:.4f}f\n" + text[end:])
    return dst


def functional(netlist, corner, run):
    return stage("afpg.charz.functional", CELL, "--corner", corner, "--netlist", netlist,
                 "--model", MODEL, "--run-dir", run)


def cycle_lines(out) -> list:
    """[(cycle, wanted level, [sample volts], ok)] of every cycle line."""
    return [(int(c), int(w), [float(v) for v in volts.split()], res == "ok")
            for c, w, volts, res in LINE.findall(out)]


def worst(out, corner) -> tuple:
    """(margin in V, cycle) of the sample nearest its limit; a margin below
    zero lies outside the valid band (the printed volts, 1 mV steps)."""
    vdd = tech.CORNERS[corner][1]
    return min(((v - (1 - VALID) * vdd) if want else (VALID * vdd - v), c)
               for c, want, volts, _ in cycle_lines(out) for v in volts)


def passed_every_cycle(rc, out, corner):
    lines = cycle_lines(out)
    assert rc == 0 and f"functional {corner}: PASS" in out, out[-2000:]
    assert [l[0] for l in lines] == list(range(CYCLES)) and all(l[3] for l in lines), out


@pytest.mark.parametrize("case", list(DAMAGE_FF))
def test_functional_slow_only(case, tmp_path):
    net = damaged_netlist(tmp_path / f"{CELL}.spice", DAMAGE_FF[case])
    rc, out = functional(net, SLOW, tmp_path / "slow")
    margin, cycle = worst(out, SLOW)
    band = BAND * tech.CORNERS[SLOW][1]
    if case == "just_past":
        assert -band <= margin <= -0.001, (margin, out)
        bad = [l[0] for l in cycle_lines(out) if not l[3]]
        assert rc == 1 and bad == [cycle], out
        assert re.search(rf"^  cycle +{cycle} .* MISMATCH$", out, re.M), out
        assert f"functional {SLOW}: FAIL (1 cycles)" in out, out
        assert len(cycle_lines(out)) == CYCLES, out           # the other cycles judged, ok
    else:
        assert 0.001 <= margin <= band, (margin, out)
        passed_every_cycle(rc, out, SLOW)
    rc, out = functional(net, TYP, tmp_path / "typ")
    passed_every_cycle(rc, out, TYP)


# ---- arc re-simulation: slow only wrong ------------------------------------------
# The checked entry is the middle one of the cell_fall table of X's rising_edge
# arc from the evaluation clock: arccheck re-simulates at the middle slew and
# load, where the table's interpolation is that entry alone. A slow Liberty copy
# with that entry moved to 1.02 (just past) or 0.98 (just inside) tolerances
# from the slow simulation, the typ Liberty as built.
REL, ABS = 0.05, 0.002        # the documented tolerance: max(5 % of the table, 2 ps)
VERDICT = re.compile(r"^\S+ (\S+): PH3N rise -> X fall at slew \S+ ns, load \S+ pF: simulated "
                     r"(\S+) ns, table (\S+) ns, \|diff\| \S+ ps \(tolerance (\S+) ps\): "
                     r"(PASS|FAIL)$", re.M)
STEPS = {"just_past": 1.02, "just_inside": 0.98}


def verdict(rc, out) -> tuple:
    """(corner, simulated ns, table ns, tolerance ps, passed) of the one verdict line."""
    found = VERDICT.findall(out)
    assert len(found) == 1 and "Traceback" not in out, (rc, out[-1500:])
    corner, got, want, tol, word = found[0]
    assert rc == (0 if word == "PASS" else 1), (rc, out)
    return corner, float(got), float(want), float(tol), word == "PASS"


def arc(lib, corner, run, got=None, pythonpath=ROOT):
    """The product's arc check on `lib`; with `got`, its simulation replaced by
    that delay (ns) so the verdict can be placed at any distance from the table."""
    args = [CELL, "--corner", corner, "--lib", lib, "--netlist", PEX, "--run-dir", run]
    if got is None:
        return stage("afpg.charz.arccheck", *args)
    code = ("import sys; from afpg.charz import arccheck as a; got = float(sys.argv[1]); "
            "a.simulate_fall = lambda *_: (got, (0.0, 0.0)); sys.exit(a.main(sys.argv[2:]))")
    # cwd: the package to test (python -c puts the working folder first on the path)
    r = subprocess.run([sys.executable, "-c", code, str(got), *map(str, args)], cwd=pythonpath,
                       env=dict(os.environ, PYTHONPATH=str(pythonpath)), capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout + r.stderr


def with_checked_entry(corner, dst, value: float):
    """A copy of the corner's Liberty whose checked entry is `value` ns, every
    other entry kept (read back through the product's reader)."""
    text = LIB[corner].read_text()
    base = text.index("cell_fall", text.index("timing_type : rising_edge;", text.index("pin (X) {")))
    mid = list(re.finditer(r'"([^"]*)"', text[base:]))[1]      # the middle row of values
    nums = mid.group(1).split(", ")
    nums[1] = f"{value:.6f}"
    dst.write_text(text[:base + mid.start(1)] + ", ".join(nums) + text[base + mid.end(1):])
    old, new = (arccheck.read_arc(p, CELL, "X", "PH3N")["values"] for p in (LIB[corner], dst))
    assert new[1][1] == float(f"{value:.6f}") and [r for k, r in enumerate(new) if k != 1] == \
        [r for k, r in enumerate(old) if k != 1] and new[1][::2] == old[1][::2]
    return dst


@pytest.fixture(scope="module")
def arc_controls(tmp_path_factory):
    """Each corner's check on its Liberty as built: both pass."""
    run = tmp_path_factory.mktemp("arc_controls")
    out = {k: verdict(*arc(LIB[k], k, run / k)) for k in (TYP, SLOW)}
    assert all(v[4] for v in out.values()), out
    return out


@pytest.mark.parametrize("side", ["table_above", "table_below"])
@pytest.mark.parametrize("case", list(STEPS))
def test_arc_slow_only(case, side, arc_controls, tmp_path):
    got = arc_controls[SLOW][1]
    k = STEPS[case]
    want = got / (1 - REL * k) if side == "table_above" else got / (1 + REL * k)
    lib = with_checked_entry(SLOW, tmp_path / LIB[SLOW].name, want)
    corner, sim, table, tol, ok = verdict(*arc(lib, SLOW, tmp_path / "run"))
    assert (corner, sim) == (SLOW, got) and abs(table - want) < 5e-5
    assert abs(tol - REL * want * 1000) < 0.05 and tol > ABS * 1000
    assert ok == (case == "just_inside")
    assert arc_controls[TYP][0] == TYP and arc_controls[TYP][4]    # typ judged, passes


# ---- the arc tolerance: the larger of 5 % and 2 ps, each term the larger once ----
# want 0.2 ns: 5 % is 10 ps, more than 2 ps; want 0.02 ns: 5 % is 1 ps, less.
# Just inside the larger term passes, just past it fails; a check taking the
# smaller term (or always the same one) fails a just-inside case.
TOLERANCE = {"5_percent_larger": (0.200, 10.0), "2_ps_larger": (0.020, 2.0)}


@pytest.mark.parametrize("sign", [1, -1], ids=["sim_above", "sim_below"])
@pytest.mark.parametrize("case", list(STEPS))
@pytest.mark.parametrize("order", list(TOLERANCE))
def test_arc_tolerance_is_the_larger_term(order, case, sign, tmp_path):
    want, tol_ps = TOLERANCE[order]
    lib = with_checked_entry(TYP, tmp_path / LIB[TYP].name, want)
    got = round(want + sign * STEPS[case] * tol_ps / 1000, 7)
    _, sim, table, tol, ok = verdict(*arc(lib, TYP, tmp_path / "run", got))
    assert (sim, table, tol) == (round(got, 4), want, tol_ps)
    assert ok == (case == "just_inside")


@pytest.mark.parametrize("order", list(TOLERANCE))
def test_arc_tolerance_smaller_term_is_caught(order, tmp_path):
    """tests/patches/arc_tolerance_min.patch (the smaller term taken) fails
    the just-inside case of each order that the product passes."""
    src = patched_copy("arc_tolerance_min", tmp_path / "src")
    want, tol_ps = TOLERANCE[order]
    lib = with_checked_entry(TYP, tmp_path / LIB[TYP].name, want)
    got = round(want + STEPS["just_inside"] * tol_ps / 1000, 7)
    _, _, _, tol, ok = verdict(*arc(lib, TYP, tmp_path / "run", got, pythonpath=src))
    assert not ok and abs(tol - min(want * REL, ABS) * 1000) < 0.05


# ---- the arc check reads the file's units -----------------------------------------
# The typ Liberty restated in other units (every time and capacitance rescaled)
# is the same table: the same simulation, the same entry, PASS. Relabelled (one
# unit line changed, the numbers kept) it states other delays or loads: time
# in ps puts the entry at 0.333 ps (and the slew at 0.174 ps) against a
# simulated 0.3 ns; loads in fF
# make the checked load 0.005 fF, simulated there, against the 5 fF entry.
UNIT_COPIES = {"restated 1ps fF": (restate, "1ps", "ff"), "restated 10ps pF": (restate, "10ps", "pf"),
               "relabelled 1ps": (relabel, "1ps", "pf"), "relabelled fF": (relabel, "1ns", "ff")}


@pytest.mark.parametrize("how", list(UNIT_COPIES))
def test_arc_read_in_the_files_units(how, arc_controls, tmp_path):
    edit, time, cap = UNIT_COPIES[how]
    lib = tmp_path / LIB[TYP].name
    lib.write_text(edit(LIB[TYP].read_text(), time, cap))
    rc, out = arc(lib, TYP, tmp_path / "run")
    _, sim, table, tol, ok = verdict(rc, out)
    _, sim0, table0, tol0, _ = arc_controls[TYP]
    load = float(re.search(r"load (\S+) pF", out).group(1))
    if edit is restate:
        assert ok and (sim, table, tol, load) == (sim0, table0, tol0, 0.005), out
    elif time == "1ps":
        slew = float(re.search(r"at slew (\S+) ns", out).group(1))
        assert not ok and table < 1e-3 < sim and (slew, load) == (0.000174, 0.005), out
    else:
        assert not ok and table == table0 and load == 5e-6 and sim < 0.8 * sim0, out
