"""Level 5: the damage suite on missing or garbled input. A gate whose
output lacks its verdict line, that crashed or whose exit disagrees with its
verdict; a damaged view that is not there; a work folder that cannot be
made; a twin's rows that do not read; a base view of the cell missing: each
fails the suite naming it, never counts as a catch or a pass. Gate outputs
are synthetic here, but for one real case (--only, ngspice off PATH)."""
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from afpg.inputs import InputError
from conftest import ROOT, make
from tests.damage import __main__ as suite, gates, twin
from tests.damage.plan import KNOWN_MISSES, PASS, RECORD, Case
from tools import garble, path_without

CELL = "afpg_nand3_v2t3_1"
CORNER = gates.CORNER
BASE = ["{c}.gds", "{c}.cdl", "{c}.lef", "ext/{c}.lvs.spice", "ext/{c}.pex.spice", "{c}__%s.lib" % CORNER]

# (gate function, its arguments, a passing output, a failing output)
OUTPUTS = {
    "drc": (gates.drc, f"drc {CELL}: 0 violations (clean)", f"drc {CELL}: 2 violations (M1.b:2)"),
    "lefcheck": (gates.lefcheck, f"[lefcheck] {CELL}: PASS", f"[lefcheck] {CELL}: FAIL"),
    "functional": (gates.functional, f"functional {CORNER}: PASS", f"functional {CORNER}: FAIL (3 cycles)"),
    "arccheck": (gates.arccheck, "X: simulated 0.38 ns, table 0.38 ns, |diff| 0 ps: PASS",
                 "X: simulated 0.38 ns, table 0.19 ns, |diff| 190 ps: FAIL"),
    "lvs": (gates.lvs, "".join(f"[lvs:{t}] PASS in 1.0 s -> x\n" for t in ("ports", "klayout", "netgen")),
            "".join(f"[lvs:{t}] FAIL in 1.0 s (mismatch) -> x\n" for t in ("ports", "klayout", "netgen"))),
}


def call(gate, monkeypatch, tmp_path, rc, out) -> list:
    monkeypatch.setattr(gates, "stage", lambda *a, **k: (rc, out))
    fn = OUTPUTS[gate][0]
    p = tmp_path / "x"
    got = {"drc": lambda: fn(CELL, p, tmp_path), "lefcheck": lambda: fn(CELL, p, p, tmp_path),
           "functional": lambda: fn(CELL, p, tmp_path), "arccheck": lambda: fn(CELL, p, tmp_path)[0],
           "lvs": lambda: fn(CELL, tmp_path, gds=p)}[gate]()
    return got if isinstance(got, list) else [got]


@pytest.mark.parametrize("gate", OUTPUTS)
@pytest.mark.parametrize("output", ["pass", "fail", "no verdict", "crashed", "killed", "exit disagrees"])
def test_gate_output_read(monkeypatch, tmp_path, gate, output):
    _, ok, bad = OUTPUTS[gate]
    rc, out = {"pass": (0, ok), "fail": (1, bad), "no verdict": (1, "error: missing input build/x"),
               "crashed": (1, ok + "\nTraceback (most recent call last):\n"), "killed": (137, ok),
               "exit disagrees": (0, bad)}[output]
    verdicts = call(gate, monkeypatch, tmp_path, rc, out)
    ran = output in ("pass", "fail")
    assert all(v.ran == ran for v in verdicts), verdicts
    if not ran:
        assert all(v.failed and v.why for v in verdicts), verdicts


KNOWN = next(iter(KNOWN_MISSES))


@pytest.mark.parametrize("want", ["pass", "catch", "record", "not expected", "known miss"])
def test_a_gate_that_did_not_run_is_unmet(want):
    gate = KNOWN[1] if want == "known miss" else "drc"
    expect = {"pass": {gate: PASS}, "catch": {gate: r"M1\.b"}, "record": {gate: RECORD},
              "not expected": {}, "known miss": {gate: PASS}}[want]
    case = Case(KNOWN[0] if want == "known miss" else "c", "gds", None, expect)
    rows = suite.judge(case, [gates.Verdict(gate, True, False, "crashed (exit 139)")])
    assert [r[4] for r in rows] == [False] and "did not run" in rows[0][5], rows
    assert "verdict: FAIL (1 expectations not met)" in suite.report(CELL, rows)


def test_an_expected_gate_without_a_verdict_is_unmet():
    rows = suite.judge(Case("c", "gds", None, {"drc": r"M1\.b", "functional": RECORD}), [])
    assert [(r[1], r[3], r[4]) for r in rows] == [("drc", "NOT RUN", False), ("functional", "NOT RUN", False)]


@pytest.fixture
def cwd(tmp_path, monkeypatch):
    """A folder whose build/<cell>/ links the cell's base views."""
    make(f"build/{CELL}/{CELL}__{CORNER}.lib")      # after the extraction and the LEF
    make(f"build/{CELL}/{CELL}.cdl")
    base = tmp_path / "build" / CELL
    (base / "ext").mkdir(parents=True)
    for v in BASE:
        (base / v.format(c=CELL)).symlink_to(ROOT / "build" / CELL / v.format(c=CELL))
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.mark.parametrize("output", ["no verdict", "crashed", "killed"])
def test_suite_fails_on_a_gate_without_its_verdict(cwd, monkeypatch, output, capsys):
    rc, out = {"no verdict": (1, "error: x"), "crashed": (139, "Segmentation fault"),
               "killed": (137, f"[lefcheck] {CELL}: PASS")}[output]
    monkeypatch.setattr(gates, "stage", lambda *a, **k: (rc, out))
    assert suite.main([CELL, "--only", "lef_pin_moved"]) == 1
    out = capsys.readouterr().out
    assert re.search(r"^lef_pin_moved +lefcheck +FAIL +ERROR +NO ", out, re.M), out


def test_suite_fails_on_a_missing_damaged_view(cwd, monkeypatch, capsys):
    gone = lambda base, work: (work / "never.lef", "a damage that wrote nothing")
    monkeypatch.setattr(suite, "plan", lambda cell: [Case("lef_pin_moved", "lef", gone, {"lefcheck": r"x"})])
    assert suite.main([CELL, "--only", "lef_pin_moved"]) == 1
    out = capsys.readouterr().out
    assert "could not be made: damaged view" in out, out
    assert re.search(r"^lef_pin_moved +lefcheck +FAIL +NOT RUN +NO ", out, re.M), out


def test_suite_fails_when_a_work_folder_cannot_be_made(cwd, capsys):
    (cwd / "build" / CELL / "damage").write_text("a file where the work folders go\n")
    assert suite.main([CELL, "--only", "lef_pin_moved"]) == 1
    out = capsys.readouterr().out
    assert "work folder build/afpg_nand3_v2t3_1/damage/lef_pin_moved could not be made" in out, out


def test_suite_refuses_an_unknown_case(cwd):
    with pytest.raises(SystemExit, match="no case nonesuch"):
        suite.main([CELL, "--only", "nonesuch"])


@pytest.mark.parametrize("view", BASE)
@pytest.mark.parametrize("how", ["removed", "emptied"])
def test_base_view_missing_stops_the_suite(cwd, view, how):
    p = pathlib.Path("build") / CELL / view.format(c=CELL)
    p.unlink()
    if how == "emptied":
        p.write_text("")
    with pytest.raises((FileNotFoundError, InputError), match=re.escape(str(p))):
        suite.need_base_views(CELL)


def _suite(cwd, *args, path=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT), **({"PATH": path} if path else {}))
    return subprocess.run([sys.executable, "-m", "tests.damage", CELL, *args], cwd=cwd, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_suite_command_with_a_base_view_missing(cwd):
    gds = pathlib.Path("build") / CELL / f"{CELL}.gds"
    gds.unlink()
    r = _suite(cwd)
    assert r.returncode == 1 and r.stderr.count("\n") == 1 and f"missing input {gds}" in r.stderr, r.stderr
    assert not (cwd / "build" / CELL / "damage").exists()


@pytest.mark.parametrize("how", ["emptied", "truncated", "unparsable"])
def test_twin_rows_that_do_not_read(tmp_path, how):
    t1 = "afpg_nand3_v2t1_1"
    rows = tmp_path / CELL / "damage" / twin.ROWS
    rows.parent.mkdir(parents=True)
    rows.write_text(json.dumps([["c", "drc", "FAIL", "FAIL", True, "M1.b:1"]]) + "\n")
    garble(rows, how)
    with pytest.raises(InputError, match=re.escape(str(rows))):
        twin.taken_rows(t1, tmp_path)


def test_real_case_with_its_tool_off_path(cwd, tmp_path):
    """liberty_halved through the real arc check: caught with ngspice on
    PATH; with it off PATH the control and the damaged copy get no verdict
    and the suite fails, naming the gate."""
    r = _suite(cwd, "--only", "liberty_halved")
    assert r.returncode == 0 and "verdict: PASS" in r.stdout, r.stdout + r.stderr
    r = _suite(cwd, "--only", "liberty_halved", path=path_without("ngspice", tmp_path / "bin"))
    rows = [l for l in r.stdout.splitlines() if l.startswith("liberty_halved")]
    assert r.returncode == 1 and "verdict: FAIL" in r.stdout, r.stdout + r.stderr
    assert rows and all(re.search(r" arccheck +FAIL +ERROR +NO ", l) for l in rows), r.stdout
    log = cwd / "build" / CELL / "damage" / "liberty_halved" / "arccheck_control.out"
    assert "ngspice" in log.read_text(), log.read_text()
