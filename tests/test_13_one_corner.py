"""Level 1 (after the central cells): the two per-corner benches of a cell,
the functional run and the arc re-simulation, with one corner only just past
its limit while the other passes, and the same case just inside, where both
pass; then the arc tolerance max(5 %, 2 ps) on either of its two terms being
the larger. Every input is a copy in tmp_path; the build is read only."""
import re
import shutil

import pytest

from afpg import tech
from afpg.charz import arccheck
from afpg.charz.functional import VALID, vector_order
from afpg.spec import parse_name
from conftest import ROOT, make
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
