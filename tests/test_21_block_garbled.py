"""Level 2, after the routed block: every gate of the block fails on missing
or garbled input, naming it. The flow is never re-run: its tools taken off
PATH or its Make killed after a few lines must fail within seconds; the
sign-off steps and STA run on copies of the flow's outputs in tmp_path, each
garbled (removed, emptied, truncated, a line that does not parse added), and
their report parsers on copies of the real reports with a section dropped."""
import os
import pathlib
import shutil
import subprocess
import sys
import time

import pytest

from afpg import tech
from afpg.block import __main__ as block, blockspec, flow, sta
from conftest import ROOT, make
from planted import patched_copy
from tools import garble, killed_mark, killing, path_without, stage

CASES = ROOT / "tests/cases/block"
SPEC = blockspec.read(CASES / "spec.toml")
TOP = SPEC["design"]
BUILT = flow.Flow(ROOT / "build/block/orfs", TOP)
RELEASE = ROOT / "build/release"
KEEP = 4          # lines of output before a tool is killed


@pytest.fixture(scope="module", autouse=True)
def routed_block():
    make("build/block/block.ok")


def copy_flow(tmp: pathlib.Path, only=None) -> flow.Flow:
    """The flow's outputs (or only those named) copied to a work folder in tmp."""
    f = flow.Flow(tmp / "orfs", TOP)
    for src, dst in zip(BUILT.outputs() + [BUILT.route_drc], f.outputs() + [f.route_drc]):
        if only is None or src.name in only:
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(src, dst)
    return f


def quiet(_):
    pass


def new_block(tmp):
    return block.Block(SPEC, tmp / "out", RELEASE, echo=quiet)


# -- the flow: a tool missing or Make cut short, within seconds ---------------

@pytest.mark.parametrize("tool", ["yosys", "openroad", "make"])
def test_flow_tool_off_path(tmp_path, monkeypatch, tool):
    monkeypatch.setenv("PATH", path_without(tool, tmp_path))
    t0 = time.monotonic()
    with pytest.raises(flow.FlowError, match=f"not found on PATH: {tool}"):
        flow.run(tmp_path / "orfs", TOP, RELEASE, quiet, 1)
    assert time.monotonic() - t0 < 5
    assert not (tmp_path / "orfs").exists()


@pytest.mark.parametrize("tool,exit", [("make", "137"), ("yosys", "2")])
def test_flow_tool_killed(tmp_path, monkeypatch, tool, exit):
    """The flow's Make, or the synthesis it runs (the flow takes yosys from
    PATH), killed after a few lines: make fails, within seconds."""
    monkeypatch.setenv("PATH", killing(tool, KEEP, tmp_path))
    t0 = time.monotonic()
    with pytest.raises(flow.FlowError, match=f"make exit {exit} "):
        flow.run(tmp_path / "orfs", TOP, RELEASE, quiet, 1)
    seconds = time.monotonic() - t0
    assert killed_mark(tool, tmp_path).exists()
    assert seconds < 20, f"killed flow took {seconds:.0f} s"


def test_block_command_names_a_failed_flow(tmp_path):
    """The whole command: a miss naming the tool, exit 1, the report written
    where --out says (build/block untouched)."""
    before = (ROOT / "build/block/report.txt").stat().st_mtime
    rc, out = stage("afpg.block", "--out", tmp_path / "out", "--release", RELEASE,
                    env={"PATH": path_without("yosys", tmp_path)})
    report = (tmp_path / "out/report.txt").read_text()
    assert rc == 1 and "miss: flow: not found on PATH: yosys" in report, out
    assert "Traceback" not in out
    assert (ROOT / "build/block/report.txt").stat().st_mtime == before


def test_block_command_names_a_crash(tmp_path):
    """A step that crashes (the planted bug tests/patches/block_flow_crash.patch,
    on a copy of afpg/) is a miss naming the step and the line, never a
    traceback without a report."""
    copy = patched_copy("block_flow_crash", tmp_path / "copy")
    (copy / "tests").symlink_to(ROOT / "tests")         # the block's inputs, from the copy's folder
    r = subprocess.run([sys.executable, "-m", "afpg.block", "--out", str(tmp_path / "out"),
                        "--release", str(RELEASE)], cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    rc, out = r.returncode, r.stdout + r.stderr
    report = (tmp_path / "out/report.txt").read_text()
    assert rc == 1 and "Traceback" not in out, out
    assert "miss: flow: crashed: ValueError: too many values to unpack" in report, report
    assert "(flow.py:" in report and "verdict: FAIL" in report, report


def test_block_command_before_inputs_exist(tmp_path):
    rc, out = stage("afpg.block", cwd=tmp_path)
    assert rc == 1 and out == "error: missing input tests/cases/block/spec.toml (block spec)\n", out
    assert list(tmp_path.iterdir()) == []


# -- flow outputs garbled: a miss naming the file, no later step runs ---------

HOWS = ["removed", "emptied", "truncated", "unparsable"]
OUTPUTS = ["6_final.v", "1_2_yosys.v", "6_final.def", "6_final.gds", "6_final.cdl",
           "6_final.spef", "5_2_route.log"]
# A line added does not apply to the binary GDS (truncation stands for it), to
# the DEF (read for its DIEAREA only) or the router's free-text log; the SPEF
# is read line by line by OpenSTA (test_sta_spef_garbled).
NOT_LINES = {"6_final.gds", "6_final.def", "5_2_route.log", "6_final.spef"}


@pytest.mark.parametrize("name,how", [(n, h) for n in OUTPUTS for h in HOWS
                                      if not (h == "unparsable" and n in NOT_LINES)])
def test_flow_output_garbled(tmp_path, name, how):
    f = copy_flow(tmp_path)
    path = next(p for p in f.outputs() if p.name == name)
    garble(path, how)
    b = new_block(tmp_path)
    assert b.outputs(f) is False
    named = [m for m in b.misses if str(path) in m]
    assert named, b.misses


def test_router_report_disagrees_with_log(tmp_path):
    f = copy_flow(tmp_path)
    f.route_drc.write_text("violation type: Short\n")
    b = new_block(tmp_path)
    assert b.outputs(f) is False
    assert any("5_route_drc.rpt: lists 1 violations" in m for m in b.misses), b.misses


# -- kit DRC and LVS: the runner's tool off PATH or killed, a report unread --

def test_drc_klayout_off_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without("klayout", tmp_path))
    b = new_block(tmp_path)
    b.drc(BUILT)
    assert b.misses == ["DRC: klayout not found on PATH (the kit DRC and LVS runners call it)"]


def test_drc_klayout_killed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", killing("klayout", KEEP, tmp_path))
    b = new_block(tmp_path)
    b.drc(BUILT)
    assert killed_mark("klayout", tmp_path).exists()
    assert len(b.misses) == 1 and b.misses[0].startswith("DRC: "), b.misses


FAKE_DRC = """#!/bin/sh
# a kit DRC runner that finishes every runset and writes its report without
# the <items> section
for a in "$@"; do case "$a" in --run_dir=*) d="${a#--run_dir=}";; esac; done
for rs in main sg13g2_maximal; do
  echo "KLayout DRC run for afpg_pipe completed in 1 s" > "$d/afpg_pipe_afpg_pipe_$rs.log"
done
printf '<?xml version="1.0"?>\\n<report-database><categories><category><name>M1.a</name></category></categories></report-database>\\n' > "$d/afpg_pipe_afpg_pipe.lyrdb"
echo "Total DRC Run time 2 s"
exit 0
"""


def test_drc_report_without_items(tmp_path, monkeypatch):
    runner = tmp_path / "fake_python"
    runner.write_text(FAKE_DRC)
    runner.chmod(0o755)
    monkeypatch.setattr(tech, "PYTHON_EXE", str(runner))
    b = new_block(tmp_path)
    b.drc(BUILT)
    assert len(b.misses) == 1 and b.misses[0].endswith(".lyrdb: no <items> section"), (b.misses, b.rep)


@pytest.mark.parametrize("how", ["off PATH", "killed"])
def test_lvs_klayout(tmp_path, monkeypatch, how):
    monkeypatch.setenv("PATH", path_without("klayout", tmp_path) if how == "off PATH"
                       else killing("klayout", KEEP, tmp_path))
    b = new_block(tmp_path)
    b.lvs(BUILT)
    if how == "killed":
        assert killed_mark("klayout", tmp_path).exists()
    said = "LVS: klayout not found on PATH" if how == "off PATH" else "LVS: did not compare"
    assert len(b.misses) == 1 and b.misses[0].startswith(said), b.misses


@pytest.mark.parametrize("how", ["removed", "emptied"])
def test_lvs_release_cdl(tmp_path, how):
    release = tmp_path / "release"
    shutil.copytree(RELEASE / "cdl", release / "cdl")
    garble(release / "cdl/afpg_stdcell.cdl", how)
    b = block.Block(SPEC, tmp_path / "out", release, echo=quiet)
    b.lvs(BUILT)
    assert len(b.misses) == 1 and str(release / "cdl/afpg_stdcell.cdl") in b.misses[0], b.misses


# -- STA: its tool, its inputs, its reports -----------------------------------

def sta_misses(tmp_path, f=BUILT, release=RELEASE, sdc=CASES / "afpg_pipe.sdc"):
    b = block.Block(SPEC, tmp_path / "out", release, echo=quiet)
    b.timing(f, sdc)
    return b.misses


def test_sta_off_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without("sta", tmp_path))
    assert sta_misses(tmp_path) == ["STA: sta (OpenSTA) not found on PATH"]


def test_sta_killed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", killing("sta", KEEP, tmp_path))
    misses = sta_misses(tmp_path)
    assert killed_mark("sta", tmp_path).exists()
    assert misses[0].startswith("sta failed (exit 137"), misses
    assert "sta: metrics.txt: no end line (STA cut short; see sta.log)" in misses, misses


@pytest.mark.parametrize("how", HOWS)
def test_sta_sdc_garbled(tmp_path, how):
    sdc = tmp_path / "afpg_pipe.sdc"
    shutil.copy(CASES / "afpg_pipe.sdc", sdc)
    garble(sdc, how)
    misses = sta_misses(tmp_path, sdc=sdc)
    assert misses, misses
    if how in ("removed", "emptied"):
        assert misses == [f"STA: {'missing input ' if how == 'removed' else ''}{sdc}"
                          + (" (STA input)" if how == "removed" else ": empty")], misses
    elif how == "unparsable":
        assert misses[0].startswith("sta failed (exit 1") and "afpg_pipe.sdc" in misses[0], misses
    else:                       # cut after the clocks: OpenSTA's check names what is unset
        assert "sta.log: Warning: There are 19 input ports missing set_input_delay." in misses, misses


@pytest.mark.parametrize("how", HOWS)
def test_sta_spef_garbled(tmp_path, how):
    f = copy_flow(tmp_path, only={"6_final.v", "6_final.spef"})
    garble(f.final_spef, how)
    misses = sta_misses(tmp_path, f=f)
    assert misses and any(str(f.final_spef) in m or "annotation" in m or "sta failed" in m
                          for m in misses), misses


@pytest.mark.parametrize("how", HOWS)
def test_sta_release_liberty_garbled(tmp_path, how):
    release = tmp_path / "release"
    shutil.copytree(RELEASE / "lib", release / "lib")
    lib = release / "lib/afpg_stdcell_typ_1p20V_25C.lib"
    garble(lib, how)
    misses = sta_misses(tmp_path, release=release)
    assert len(misses) == 1 and misses[0].startswith("STA: ") and str(lib) in misses[0], misses


# -- STA reports: a section dropped is a problem named, never a zero ---------

def real_reports(tmp_path) -> pathlib.Path:
    out = tmp_path / "sta"
    shutil.copytree(ROOT / "build/block/sta", out)
    return out


def parse(out, corners=("typ", "slow")):
    arc_list = [tuple(l.split()) for l in (out / "arcs.txt").read_text().splitlines()]
    res = {"slack": {}, "clock_slack": {}, "clocks": [], "arcs": {}, "slew": [], "cap": [],
           "rc": 0, "arc_count": len(arc_list), "problems": [], "log": []}
    sta.read_metrics(out / "metrics.txt", res, list(corners), sorted(SPEC["clock"]["ports"]), arc_list)
    sta.read_limits(out / "limits.rpt", res)
    sta.read_annotation(out / "annotation.rpt", res)
    return res


def test_real_reports_read_whole(tmp_path):
    res = parse(real_reports(tmp_path))
    assert res["problems"] == [] and sta.misses(res, ("typ", "slow")) == []


DROPS = {   # report, the lines dropped -> the problem named
    "slack": ("metrics.txt", "slack slow hold ", "metrics.txt: 1 lines missing: slack slow hold"),
    "clock_slack": ("metrics.txt", "clock_slack typ setup PH2 ",
                    "metrics.txt: 1 lines missing: clock_slack typ setup PH2"),
    "arc": ("metrics.txt", "arc slow ub3 A1 PH34 hold_falling ",
            "metrics.txt: 1 lines missing: arc slow ub3 A1 PH34 hold_falling"),
    "slew count": ("metrics.txt", "max_slew_violations ", "metrics.txt: 1 lines missing: max_slew_violations"),
    "end": ("metrics.txt", "end", "metrics.txt: no end line (STA cut short; see sta.log)"),
    "clocks": ("metrics.txt", "clocks ", "metrics.txt: clocks [], the spec has"),
    "max slew": ("limits.rpt", "max slew", "limits.rpt: no 'max slew' section with a pin"),
    "max capacitance": ("limits.rpt", "max capacitance", "limits.rpt: no 'max capacitance' section with a pin"),
    "annotation": ("annotation.rpt", "Found ", "annotation.rpt: no 'Found N unannotated drivers' and"),
    "slew violator": ("limits.rpt.violators", "Pin ub9/X", "limits.rpt.violators: 'max slew' lists 9 pins, 10 slacks"),
}


@pytest.mark.parametrize("case", DROPS)
def test_report_section_dropped(tmp_path, case):
    name, start, problem = DROPS[case]
    out = real_reports(tmp_path)
    lines = (out / name).read_text().splitlines(keepends=True)
    kept = [l for l in lines if not l.startswith(start)]
    assert len(kept) < len(lines), f"no line {start!r} in {name}"
    (out / name).write_text("".join(kept))
    res = parse(out)
    assert any(p.startswith(problem) for p in res["problems"]), res["problems"]
    assert any(m.startswith("sta: ") for m in sta.misses(res, ("typ", "slow")))


@pytest.mark.parametrize("name", ["metrics.txt", "limits.rpt", "limits.rpt.violators", "annotation.rpt"])
@pytest.mark.parametrize("how", HOWS)
def test_report_garbled(tmp_path, name, how):
    out = real_reports(tmp_path)
    garble(out / name, how)
    res = parse(out)
    assert any(p.startswith(name) for p in res["problems"]), res["problems"]
