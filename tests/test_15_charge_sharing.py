"""Level 1b: the conventional cells' windows. The paper's Fig. 8 effect on the
extracted central cells: fed by type-1 gates of its own family, a conventional
type-3 NAND3 that evaluated X high with A3 low loses X below 0.9 VDD when A3's
driver precharges during the hold; the HS-PDCMOS NAND3 keeps it. The deck
(tests/cases/sharing/fig8.sp) is a separate ngspice deck that shares no code
with afpg.charz.sharing and checks the figure it reports. Then the views follow that window: OpenSTA with
the Liberty flags a type-1 gate driving A2 or A3 (not A1), and the Verilog
model loses X exactly where the Liberty says."""
import os
import re
import string
import subprocess

import pytest

from afpg import tech
from afpg.charz import sharing
from afpg.charz.grid import GAP, phases
from afpg.spec import CellSpec
from conftest import ROOT, make

CELLS = ["afpg_nand3_c4t1_1", "afpg_nand3_c4t3_1", "afpg_nand3_v2t1_1", "afpg_nand3_v2t3_1"]
AGREE_V = 0.03          # the two benches may differ by this much (the droop is ~0.5 V)
LOST = 0.9              # a held 1 below this fraction of VDD is lost


def agree(a: float, b: float) -> bool:
    return abs(a - b) <= AGREE_V


def kept(v: float, vdd: float) -> bool:
    """A held 1 survives at or above LOST * VDD."""
    return v >= LOST * vdd


@pytest.mark.parametrize("delta,ok", [(0.029, True), (0.031, False), (-0.031, False)])
def test_agreement_boundary(delta, ok):
    assert agree(0.700, 0.700 + delta) == ok


@pytest.mark.parametrize("v,ok", [(1.080, True), (1.079, False)])
def test_kept_boundary(v, ok):
    assert kept(v, 1.2) == ok


def run_separate_deck(corner: str, folder) -> dict:
    section, vdd, temp = tech.CORNERS[corner]
    w = phases(CellSpec("nand", 3, 3, "c4")).width
    folder.mkdir(parents=True, exist_ok=True)
    for c in CELLS:   # Magic marks floating caps with a trailing "**" note ngspice misreads
        src = (ROOT / "build" / c / "ext" / f"{c}.pex.spice").read_text()
        (folder / f"{c}.spice").write_text(re.sub(r" \*\*.*$", "", src, flags=re.M))
    text = string.Template((ROOT / "tests/cases/sharing/fig8.sp").read_text()).substitute(
        CORNER=section, TEMP=temp, VDD=vdd, W=w, G=GAP, P=4 * (w + GAP), TR=0.05 / 0.6,
        NETLISTS="\n".join(f".include {c}.spice" for c in CELLS))
    (folder / "fig8.sp").write_text(text)
    (folder / ".spiceinit").write_text(tech.NGSPICE_INIT.read_text() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tech.PDK_ROOT), OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "fig8.sp"], cwd=folder, env=env, capture_output=True, text=True)
    meas = {k.lower(): float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", r.stdout, re.M)}
    assert r.returncode == 0 and "c_held" in meas, r.stdout[-2000:] + r.stderr[-2000:]
    return meas | {"vdd": vdd}


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_conventional_loses_held_x_hs_keeps_it(corner, tmp_path):
    make(f"build/sharing/{corner}.json")
    reported = sharing.read(ROOT / "build" / "sharing" / f"{corner}.json", corner)
    m = run_separate_deck(corner, tmp_path / corner)
    vdd = m["vdd"]
    assert m["c_a3"] > 0.9 * vdd and m["h_a3"] > 0.9 * vdd, "A3 did not rise during the hold"
    assert kept(m["c_eval"], vdd) and kept(m["h_eval"], vdd), "X did not evaluate high"
    assert not kept(m["c_held"], vdd), f"conventional X held at {m['c_held']:.3f} V"
    assert kept(m["h_held"], vdd), f"HS-PDCMOS X held at {m['h_held']:.3f} V"
    for fam, key in (("c4", "c_held"), ("v2", "h_held")):
        assert agree(reported[fam]["x_held"], m[key]), (fam, reported[fam]["x_held"], m[key])


CONNECT = {"A1": ".A1(k1), .A2(G1), .A3(G2)", "A2": ".A1(G1), .A2(k1), .A3(G2)",
           "A3": ".A1(G1), .A2(G2), .A3(k1)"}


@pytest.mark.parametrize("pin,legal", [("A1", True), ("A2", False), ("A3", False)])
def test_sta_sees_the_conventional_window(pin, legal, tmp_path):
    """OpenSTA with the conventional cells' Liberty: a type-1 gate, whose
    output precharges while the type-3 gate holds X, may drive only A1; on A2
    or A3 the stated hold window makes it a hold violation."""
    cells = ("afpg_nand3_c4t1_1", "afpg_nand3_c4t3_1")
    libs = [ROOT / "build" / c / f"{c}__typ_1p20V_25C.lib" for c in cells]
    for lib in libs:
        make(str(lib.relative_to(ROOT)))
    case = ROOT / "tests/cases/conventional_sta"
    net = tmp_path / "pipe.v"
    net.write_text(string.Template((case / "pipe.v.tmpl").read_text()).substitute(
        CONNECT=CONNECT[pin], PIN=pin))
    env = dict(os.environ, LIB_T1=str(libs[0]), LIB_T3=str(libs[1]), NETLIST=str(net),
               SDC=str(case / "pipe.sdc"), PIN=pin)
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(case / "hold.tcl")],
                       cwd=tmp_path, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    slack = dict(re.findall(r"^SLACK (\w+) (\S+)$", r.stdout, re.M))
    assert set(slack) == {"hold", "setup"} and "none" not in slack.values(), r.stdout + r.stderr
    assert float(slack["setup"]) >= 0, slack
    assert (float(slack["hold"]) >= 0) == legal, slack


def _hold_window(cell: str, pin: str) -> float:
    """Largest hold_falling rise_constraint figure of the cell's typ Liberty,
    taken here rather than by libread.table_max, which the Verilog model uses."""
    from afpg.charz import libread
    lib = libread.read(ROOT / "build" / cell / f"{cell}__typ_1p20V_25C.lib")
    tabs = libread.constraint_tables(lib.one("cell", cell), pin, lib)
    return max(v for row in tabs[("hold_falling", "rise_constraint")][1]["values"] for v in row)


@pytest.mark.parametrize("cell,pin,at,want", [
    ("afpg_nand3_c4t3_1", "A3", 1.45, "x"), ("afpg_nand3_c4t3_1", "A2", 1.45, "x"),
    ("afpg_nand3_c4t3_1", "A1", 1.45, "1"),
    ("afpg_nand3_c4t3_1", "A3", "window-0.01", "x"), ("afpg_nand3_c4t3_1", "A3", "window+0.01", "1"),
    ("afpg_nand3_v2t3_1", "A3", 1.45, "1")])
def test_verilog_model_follows_the_hold_window(cell, pin, at, want, tmp_path):
    """The Verilog model loses X (x) where the Liberty forbids a rising input
    while X is held, and only there."""
    make(f"build/{cell}/{cell}.v")
    if isinstance(at, str):
        at = _hold_window(cell, pin) + float(at[len("window"):])
    defs = [f"-DCELL={cell}", f"-DRISE={pin}", f"-DAT={at:.3f}"]
    defs += ["-DCONVENTIONAL"] if "_c4" in cell else []
    r = subprocess.run(["iverilog", "-gspecify", *defs, "-o", "tb.vvp",
                        str(ROOT / "tests/cases/verilog/hold_window_tb.v"),
                        str(ROOT / "build" / cell / f"{cell}.v")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert f"X {want}" in r.stdout.splitlines(), r.stdout
