"""Level 1: the per-cell sign-off gates on missing or garbled input. Kit DRC
(cell and abutment array), KLayout LVS, Netgen, XOR, the LEF check and pin
access each run on copies of the NAND3's views with one input removed,
emptied, truncated, a section dropped or a line no reader knows added, with
its tool off PATH or killed after a count of output lines; each must fail
and name what is missing. Runs of the kit tools are read back from copies
of the cell's own run folders, so no deck runs twice for a report case."""
import pathlib
import re
import shutil

import pytest

from afpg import tech
from afpg.inputs import InputError
from afpg.signoff import drc, lefcheck, lvs
from conftest import ROOT, make
from tools import garble, killed_mark, killing, path_without, stage

CELL = "afpg_nand3_v2t3_1"
BASE = ROOT / "build" / CELL


@pytest.fixture(scope="module", autouse=True)
def built():
    for gate in ("drc.ok", "lvs.ok", "lefcheck.ok", "pinaccess.ok", "xor.ok"):
        make(f"build/{CELL}/{gate}")


def copy(tmp_path, name) -> pathlib.Path:
    dst = tmp_path / name
    shutil.copy(BASE / name, dst)
    return dst


FILE_CASES = {"removed": "missing input", "emptied": "empty", "truncated": None}


def _failed(rc, out, *names):
    assert rc == 1, (rc, out[-600:])
    assert "Traceback" not in out, out[-1200:]
    for n in names:
        assert re.search(n, out), (n, out[-600:])


# ---- kit DRC: the stage on a garbled GDS, the runner taken away or cut short

@pytest.mark.parametrize("how", FILE_CASES)
def test_drc_garbled_gds(tmp_path, how):
    gds = copy(tmp_path, f"{CELL}.gds")
    garble(gds, how)
    rc, out = stage("afpg.signoff.drc", "--gds", gds, "--top", CELL, "--out", tmp_path / "drc")
    _failed(rc, out, re.escape(str(gds.resolve())), FILE_CASES[how] or "not a readable GDS")
    assert not (tmp_path / "drc").exists()


@pytest.mark.parametrize("how", ["runner missing", "klayout off PATH", "runner killed"])
def test_drc_runner_missing_or_killed(tmp_path, how):
    gds = copy(tmp_path, f"{CELL}.gds")
    env = {}
    if how == "runner missing":
        env["PYTHON_EXE"] = str(tmp_path / "nowhere" / "python3")
        want = r"missing tool: the kit DRC runner's Python .*nowhere/python3"
    elif how == "klayout off PATH":
        env["PATH"] = path_without("klayout", tmp_path)
        want = r"kit DRC runner did not finish \(exit 1; last line: .*KLayout is not found"
    else:                     # the runner's banner, then killed inside the main runset
        path = killing(tech.PYTHON_EXE, 3, tmp_path)
        env["PYTHON_EXE"] = str(pathlib.Path(path.split(":")[0]) / "python3")
        want = r"kit DRC runner did not finish \(exit 137"
    rc, out = stage("afpg.signoff.drc", "--gds", gds, "--top", CELL, "--out", tmp_path / "drc", env=env)
    _failed(rc, out, want)
    if how == "runner killed":
        assert killed_mark(tech.PYTHON_EXE, tmp_path).exists()


def _emptied(tmp_path, how) -> pathlib.Path:
    """A copy of the cell's GDS with nothing left but its prBoundary, or with
    one transistor gate's GatPoly cut away over its Activ (8 of its 9 gates)."""
    import klayout.db as kdb
    from afpg.signoff import drawn
    ly = kdb.Layout()
    ly.read(str(BASE / f"{CELL}.gds"))
    c = ly.cell(CELL)
    if how == "boundary only":
        keep = ly.find_layer(*tech.LAYERS["prBoundary"])
        for li in ly.layer_indexes():
            if li != keep:
                ly.clear_layer(li)
    else:
        poly, act = (ly.find_layer(*tech.LAYERS[n]) for n in ("GatPoly", "Activ"))
        gate = min((kdb.Region(c.begin_shapes_rec(poly)) & kdb.Region(c.begin_shapes_rec(act))).merged().each(),
                   key=lambda p: (p.bbox().left, p.bbox().bottom))
        rest = kdb.Region(c.begin_shapes_rec(poly)) - kdb.Region(gate)
        ly.clear_layer(poly)
        c.shapes(poly).insert(rest)
        assert drawn.gate_count(ly, c) == 8
    gds = tmp_path / f"{CELL}.gds"
    ly.write(str(gds))
    return gds


EMPTIED = {"boundary only": "has nothing drawn on the kit's drawing layers",
           "one gate cut": r"holds 8 transistor gate\(s\) \(GatPoly over Activ\), its topology 9 devices"}


@pytest.mark.parametrize("how", EMPTIED)
def test_drc_refuses_a_cell_with_nothing_to_check(tmp_path, how):
    gds = _emptied(tmp_path, how)
    rc, out = stage("afpg.signoff.drc", "--gds", gds, "--top", CELL, "--out", tmp_path / "drc")
    _failed(rc, out, re.escape(str(gds.resolve())), EMPTIED[how])
    assert not (tmp_path / "drc").exists()          # refused before the deck ran


@pytest.mark.parametrize("how", EMPTIED)
def test_abutment_refuses_a_cell_with_nothing_to_check(tmp_path, how):
    """Beside the kit's drawn cells an empty cell would leave the array clean."""
    gds = _emptied(tmp_path, how)
    rc, out = stage("afpg.signoff.abutment", CELL, "--gds", gds, "--out", tmp_path / "abut")
    _failed(rc, out, re.escape(str(gds)), EMPTIED[how])
    assert not (tmp_path / "abut").exists()


def _drc_run(tmp_path) -> tuple:
    """A copy of the cell's own clean DRC run folder: (folder, runner output, lyrdb)."""
    run = tmp_path / "drc"
    shutil.copytree(BASE / "drc", run)
    return run, (run / "run_drc.log").read_text(), next(run.glob("*.lyrdb"))


ITEM = ("<item><tags/><category>'{}'</category><cell>{}</cell><visited>false</visited>"
        "<multiplicity>1</multiplicity><values><value>box: (0,0;0.1,0.1)</value></values></item>")


def _edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= 1, old
    path.write_text(text.replace(old, new, count))


REPORT_CASES = {
    "items dropped": (lambda r, log, db: _edit(db, " <items>\n </items>\n", ""), 0, "no <items> section"),
    "rules dropped": (lambda r, log, db: db.write_text(re.sub(r"(?ms)^ <categories>\n.*?^ </categories>\n",
                                                              "", db.read_text(), count=1)), 0,
                      r"no rule list \(<categories> missing or empty\)"),
    "report truncated": (lambda r, log, db: garble(db, "truncated"), 0, "not a whole report database"),
    "report emptied": (lambda r, log, db: garble(db, "emptied"), 0, "empty"),
    "report removed": (lambda r, log, db: garble(db, "removed"), 0, r"left 0 \.lyrdb"),
    "item of no rule": (lambda r, log, db: _edit(db, "<items>", "<items>" + ITEM.format("NO.SUCH.RULE", CELL)),
                        1, "names no rule of the rule list"),
    "runset log removed": (lambda r, log, db: next(r.glob("*_sg13g2_maximal.log")).unlink(), 0,
                           "runset sg13g2_maximal wrote no log"),
    "runset cut short": (lambda r, log, db: garble(next(r.glob("*_main.log")), "truncated"), 0,
                         "runset main has no completion line"),
    "runner summary dropped": (lambda r, log, db: None, 0, "kit DRC runner did not finish"),
    "exit 1, clean report": (lambda r, log, db: None, 1, r"runner exit 1 disagrees .*\(0 violations\)"),
    "exit 0, a violation": (lambda r, log, db: _edit(db, "<items>", "<items>" + ITEM.format("M1.b", CELL)),
                            0, r"runner exit 0 disagrees .*\(1 violations\)"),
}


@pytest.mark.parametrize("case", REPORT_CASES)
def test_drc_report_garbled(tmp_path, case):
    damage, rc, want = REPORT_CASES[case]
    run, log, db = _drc_run(tmp_path)
    damage(run, log, db)
    if case == "runner summary dropped":
        log = log.replace(drc.RUNNER_DONE, "")
    with pytest.raises(InputError, match=want):
        drc.read_run(run, rc, log)


@pytest.mark.parametrize("rc,violation,count", [(0, False, 0), (1, True, 1)])
def test_drc_report_whole_and_agreeing_reads(tmp_path, rc, violation, count):
    """The inside of the boundary: a whole report read with the exit status
    that agrees with it (clean with 0, one violation with 1)."""
    run, log, db = _drc_run(tmp_path)
    if violation:
        _edit(db, "<items>", "<items>" + ITEM.format("M1.b", CELL))
    r = drc.read_run(run, rc, log)
    assert (r["count"], r["rules"]) == (count, {"M1.b": 1} if violation else {})


@pytest.mark.parametrize("how", FILE_CASES)
def test_abutment_array_garbled_gds(tmp_path, how):
    gds = copy(tmp_path, f"{CELL}.gds")
    garble(gds, how)
    rc, out = stage("afpg.signoff.abutment", CELL, "--gds", gds, "--out", tmp_path / "abut")
    _failed(rc, out, re.escape(str(gds)), FILE_CASES[how] or "not a readable GDS")
    assert not (tmp_path / "abut").exists()


# ---- LVS: the stage on garbled views; each runner taken away or cut short

def _lvs(tmp_path, **views) -> tuple:
    args = [CELL, "--run-dir", tmp_path / "lvs"]
    for k in ("gds", "ext", "cdl"):
        args += [f"--{k}", views.get(k) or BASE / {"gds": f"{CELL}.gds", "cdl": f"{CELL}.cdl",
                                                    "ext": f"ext/{CELL}.lvs.spice"}[k]]
    return stage("afpg.signoff.lvs", *args)


@pytest.mark.parametrize("how,want", [("truncated", "not a readable GDS"), ("emptied", "empty")])
def test_lvs_stage_garbled_gds(tmp_path, how, want):
    gds = copy(tmp_path, f"{CELL}.gds")
    garble(gds, how)
    rc, out = _lvs(tmp_path, gds=gds)
    _failed(rc, out, rf"\[lvs:klayout\] FAIL \(did not compare\) .*{want}")


SCHEMATIC_CASES = {   # the CDL's .SUBCKT read by the port-order check, the extraction's by Netgen's
    ("cdl", "truncated"): r"no \.ENDS after \.SUBCKT afpg_nand3_v2t3_1 in .* \(truncated\)",
    ("cdl", "emptied"): r"no \.SUBCKT afpg_nand3_v2t3_1 in ",
    ("ext", "truncated"): r"no \.ends after \.subckt afpg_nand3_v2t3_1 in .* \(truncated\)",
    ("ext", "emptied"): r"no \.subckt afpg_nand3_v2t3_1 in ",
}


@pytest.mark.parametrize("view,how", SCHEMATIC_CASES)
def test_lvs_garbled_netlist(tmp_path, view, how):
    src = BASE / f"{CELL}.cdl" if view == "cdl" else BASE / "ext" / f"{CELL}.lvs.spice"
    dst = tmp_path / src.name
    shutil.copy(src, dst)
    garble(dst, how)
    r = (lvs.check_port_order(dst, CELL) if view == "cdl" else
         lvs.check_netgen(CELL, dst, BASE / f"{CELL}.cdl", tmp_path))
    assert not r.passed and not r.compared, r
    assert re.search(SCHEMATIC_CASES[(view, how)], r.reasons[0]), r


@pytest.mark.parametrize("view", ["gds", "ext", "cdl"])
def test_lvs_view_removed(tmp_path, view):
    rc, out = _lvs(tmp_path, **{view: tmp_path / f"gone.{view}"})
    _failed(rc, out, rf"missing input {re.escape(str(tmp_path))}/gone\.{view}")
    assert not (tmp_path / "lvs").exists()


def test_klayout_runner_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(tech, "PYTHON_EXE", str(tmp_path / "nowhere" / "python3"))
    r = lvs.check_klayout(CELL, BASE / f"{CELL}.gds", BASE / f"{CELL}.cdl", tmp_path)
    assert not r.passed and not r.compared and "missing tool" in r.reasons[0], r


def test_klayout_runner_killed(tmp_path, monkeypatch):
    path = killing(tech.PYTHON_EXE, 2, tmp_path)
    monkeypatch.setattr(tech, "PYTHON_EXE", str(pathlib.Path(path.split(":")[0]) / "python3"))
    r = lvs.check_klayout(CELL, BASE / f"{CELL}.gds", BASE / f"{CELL}.cdl", tmp_path)
    assert killed_mark(tech.PYTHON_EXE, tmp_path).exists()
    assert not r.passed and not r.compared, r
    assert "deck log missing" in r.reasons[0] or "deck log has no pass line" in r.reasons, r


@pytest.mark.parametrize("how", ["off PATH", "killed"])
def test_netgen_missing_or_killed(tmp_path, monkeypatch, how):
    monkeypatch.setenv("PATH", path_without("netgen", tmp_path) if how == "off PATH"
                       else killing("netgen", 5, tmp_path))
    r = lvs.check_netgen(CELL, BASE / "ext" / f"{CELL}.lvs.spice", BASE / f"{CELL}.cdl", tmp_path)
    assert not r.passed and not r.compared, r
    if how == "off PATH":
        assert r.reasons == ["missing tool: netgen is not on PATH"]
    else:
        assert killed_mark("netgen", tmp_path).exists()
        assert "netgen report missing" in r.reasons or "final result: none" in r.reasons, r


def _klayout_run(tmp_path) -> tuple:
    run = tmp_path / "klayout"
    shutil.copytree(BASE / "lvs" / "klayout", run)
    return run / f"{CELL}_ports.log", run / f"{CELL}_ports.lvsdb"   # the deck's own log, not the runner's


KLAYOUT_REPORT_CASES = {
    "log removed": (lambda log, db: garble(log, "removed"), "deck log missing"),
    "pass line dropped": (lambda log, db: _edit(log, lvs.PASS_LINE, ""), "deck log has no pass line"),
    "lvsdb removed": (lambda log, db: garble(db, "removed"), "lvsdb missing"),
    "lvsdb truncated": (lambda log, db: garble(db, "truncated"), "lvsdb unreadable"),
    "lvsdb emptied": (lambda log, db: garble(db, "emptied"), "lvsdb unreadable|no cross-reference"),
    "lvsdb line added": (lambda log, db: garble(db, "unparsable"), "lvsdb unreadable"),
}


@pytest.mark.parametrize("case", KLAYOUT_REPORT_CASES)
def test_klayout_report_garbled(tmp_path, case):
    damage, want = KLAYOUT_REPORT_CASES[case]
    log, db = _klayout_run(tmp_path)
    assert lvs.klayout_verdict(log, db) == ([], True)       # the copy passes as it was
    damage(log, db)
    reasons, compared = lvs.klayout_verdict(log, db)
    assert reasons and any(re.search(want, r) for r in reasons), reasons
    if case != "pass line dropped":
        assert not compared


# ---- XOR, LEF check, pin access

@pytest.mark.parametrize("how", FILE_CASES)
def test_xor_garbled_gds(tmp_path, how):
    gds = copy(tmp_path, f"{CELL}.gds")
    garble(gds, how)
    rc, out = stage("afpg.signoff.xor", CELL, "--gds", gds)
    _failed(rc, out, re.escape(str(gds)), FILE_CASES[how] or "not a readable GDS")


# cut in the middle of a line, a LEF fails on that line or on the macro left open
LEF_CASES = {"removed": "missing input", "emptied": "empty",
             "truncated": r"has no END afpg_nand3_v2t3_1 \(cut short\)|LEF line \d+: cannot parse",
             "unparsable": r"LEF line 2: cannot parse '@@ afpg garbled line @@'"}


@pytest.mark.parametrize("how", LEF_CASES)
def test_lefcheck_garbled_lef(tmp_path, how):
    lef = copy(tmp_path, f"{CELL}.lef")
    garble(lef, how)
    rc, out = stage("afpg.signoff.lefcheck", CELL, "--gds", BASE / f"{CELL}.gds", "--lef", lef)
    _failed(rc, out, re.escape(str(lef)), LEF_CASES[how])


@pytest.mark.parametrize("how", FILE_CASES)
def test_lefcheck_garbled_gds(tmp_path, how):
    gds = copy(tmp_path, f"{CELL}.gds")
    garble(gds, how)
    rc, out = stage("afpg.signoff.lefcheck", CELL, "--gds", gds, "--lef", BASE / f"{CELL}.lef")
    _failed(rc, out, re.escape(str(gds)), FILE_CASES[how] or "not a readable GDS")


def _drop_pin(lef: pathlib.Path, pin: str) -> None:
    text = lef.read_text()
    lef.write_text(re.sub(rf"(?ms)^  PIN {pin}\n.*?^  END {pin}\n", "", text, count=1))


# The LEF check on an abstract or a layout with nothing to check: the
# cell's GDS emptied (with its own LEF), every PIN dropped (refused), each
# port's PIN dropped in turn and a PIN added that is no port (each FAIL,
# naming it); the cell's own views pass (lefcheck.ok, the fixture).
def test_lefcheck_refuses_a_layout_with_nothing_drawn(tmp_path):
    gds = _emptied(tmp_path, "boundary only")
    rc, out = stage("afpg.signoff.lefcheck", CELL, "--gds", gds, "--lef", BASE / f"{CELL}.lef")
    _failed(rc, out, re.escape(str(gds)), EMPTIED["boundary only"])


def test_lefcheck_refuses_a_macro_without_pins(tmp_path):
    from afpg.topology import build
    from afpg.spec import parse_name
    lef = copy(tmp_path, f"{CELL}.lef")
    for pin in build(parse_name(CELL)).ports:
        _drop_pin(lef, pin)
    assert "  PIN " not in lef.read_text() and "  OBS" in lef.read_text()
    rc, out = stage("afpg.signoff.lefcheck", CELL, "--gds", BASE / f"{CELL}.gds", "--lef", lef)
    _failed(rc, out, re.escape(str(lef)), rf"MACRO {CELL} has no PIN")


@pytest.mark.parametrize("pin", ["A1", "A2", "A3", "PH3N", "PH12", "PH34", "X", "VDD", "VSS", "added"])
def test_lefcheck_holds_the_macro_to_the_ports(tmp_path, pin):
    from afpg.topology import build
    from afpg.spec import parse_name
    assert pin == "added" or pin in build(parse_name(CELL)).ports
    lef = copy(tmp_path, f"{CELL}.lef")
    if pin == "added":                    # a copy of the A1 pin named Z
        block = re.search(r"(?ms)^  PIN A1\n.*?^  END A1\n", lef.read_text()).group(0)
        _edit(lef, "  PIN A1\n", block.replace("A1", "Z") + "  PIN A1\n")
        want = r"\[lefcheck\] PIN Z is no port of the cell"
    else:
        _drop_pin(lef, pin)
        want = rf"\[lefcheck\] port {pin} of the cell has no PIN"
    rc, out = stage("afpg.signoff.lefcheck", CELL, "--gds", BASE / f"{CELL}.gds", "--lef", lef)
    _failed(rc, out, want, rf"\[lefcheck\] {CELL}: FAIL")


@pytest.mark.parametrize("how", [*LEF_CASES, "pin A1 dropped"])
def test_pinaccess_garbled_lef(tmp_path, how):
    lef = copy(tmp_path, f"{CELL}.lef")
    if how == "pin A1 dropped":
        _drop_pin(lef, "A1")
        want = rf"MISS {CELL}/A1: no PIN in the LEF"
    else:
        garble(lef, how)
        want = LEF_CASES[how]
    rc, out = stage("afpg.signoff.pinaccess", CELL, "--lef", lef)
    _failed(rc, out, want, *([] if how.startswith("pin") else [re.escape(str(lef))]))
    if how == "pin A1 dropped":       # the pins left are judged, each in every orientation
        for pin in ("A2", "A3", "PH3N", "PH12", "PH34", "X"):
            assert re.search(rf"\[pinaccess\] {CELL}/{pin}: R0 \d+, MX \d+, MY \d+, R180 \d+\n", out), out


def test_lefcheck_parse_names_the_line():
    with pytest.raises(InputError, match=r"LEF line 3: cannot parse 'WIDGET 1 ;'"):
        lefcheck.parse_lef("VERSION 5.7 ;\nMACRO x\nWIDGET 1 ;\nEND x\n")
