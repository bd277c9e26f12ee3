"""Level 0: the cell description, the topology and the schematic, no tools."""
import re
import subprocess
import sys

import pytest

from afpg import cdl, spec, topology
from conftest import ROOT


@pytest.mark.parametrize("kw", [dict(depth=0), dict(depth=16), dict(function="xor"),
                                dict(gate_type=2), dict(version="v4"), dict(depth="3")])
def test_bad_parameter_is_a_clear_error(kw):
    with pytest.raises(spec.SpecError):
        spec.CellSpec(**kw)


def test_bad_cell_name_writes_nothing(tmp_path):
    r = subprocess.run([sys.executable, "-m", "afpg.cdl", "afpg_nand0_v2t3_1"],
                       cwd=tmp_path, capture_output=True, text=True,
                       env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert r.returncode == 2 and "stack depth" in r.stderr and "Traceback" not in r.stderr
    assert not any(tmp_path.iterdir())


def test_name_round_trip():
    for s in spec.LIBRARY:
        assert spec.parse_name(s.name) == s


def test_nand3_v2_type3_topology():
    top = topology.build(spec.CellSpec("nand", 3, 3, "v2"))
    assert top.ports == ("A1", "A2", "A3", "PH3N", "PH12", "PH34", "X", "VDD", "VSS")
    by = {d.name: d for d in top.devices}
    # tree separate from the evaluation path: inputs drive only tree devices
    assert {d.g for d in top.devices if d.name.startswith("MT")} == {"A1", "A2", "A3"}
    assert not any(d.g.startswith("A") for d in top.devices if not d.name.startswith("MT"))
    assert by["ME1"].g == "fb" and by["ME1"].d == "X"
    assert by["MPF"].g == by["MPX"].g == by["ME3"].g == "PH3N"
    assert by["MND"].g == "PH12" and by["ME2"].g == "PH34"


def test_type1_takes_the_shifted_clocks():
    top = topology.build(spec.CellSpec("nand", 3, 1, "v2"))
    assert top.clocks == ("PH1N", "PH34", "PH12")


def test_depth_is_a_parameter():
    top = topology.build(spec.CellSpec("nand", 9, 3, "v2"))
    assert sum(d.name.startswith("MT") for d in top.devices) == 9


def test_cdl_is_m_cards_and_deterministic():
    top = topology.build(spec.LIBRARY[0])
    a, b = cdl.cdl_text(top), cdl.cdl_text(top)
    assert a == b
    assert all(l.startswith(("M", "*", ".")) for l in a.splitlines())
    assert a.count("sg13_lv_") == len(top.devices)


def test_conventional_nand3_topology():
    top = topology.build(spec.CellSpec("nand", 3, 3, "c4"))
    assert top.ports == ("A1", "A2", "A3", "PH3N", "PH4", "X", "VDD", "VSS")
    by = {d.name: d for d in top.devices}
    assert by["MP"].d == "X" and by["MP"].g == "PH3N" and by["MP"].w == 1.12
    assert by["MT3"].d == "X" and by["MT1"].s == "f" and by["MT1"].g == "A1"
    assert (by["MF"].d, by["MF"].g, by["MF"].s) == ("f", "PH4", "VSS")
    assert topology.build(spec.CellSpec("nand", 3, 1, "c4")).clocks == ("PH1N", "PH2")


def _conducting_path(top, levels) -> bool:
    """VDD joined to VSS through devices that are on, inputs all 1 and every
    internal gate net taken at whichever level turns its device on."""
    parent = {}
    find = lambda n: n if parent.setdefault(n, n) == n else find(parent[n])
    for d in top.devices:
        g = levels.get(d.g)
        on = g is None or (g == 1) == (d.model == topology.NMOS)
        if on:
            parent[find(d.d)] = find(d.s)
    return find("VDD") == find("VSS")


def _dc_phases(cell) -> list:
    from afpg.charz.stimulus import clock_spans
    top = topology.build(cell)
    bad = []
    for phase in (1, 2, 3, 4, None):          # None: a non-overlap gap
        levels = {a: 1 for a in top.inputs}
        for pin, (act, first, last) in clock_spans(cell).items():
            inside = phase is not None and first <= phase <= last
            levels[pin] = act if inside else 1 - act
        if _conducting_path(top, levels):
            bad.append(phase)
    return bad


@pytest.mark.parametrize("cell", spec.LIBRARY, ids=lambda s: s.name)
def test_no_dc_path_in_any_phase(cell):
    """No device pair conducts VDD to VSS in any phase or gap (the paper's
    Table I designs burn no DC power), even with every input at 1."""
    assert _dc_phases(cell) == [], cell.name


def test_dc_path_check_sees_the_third_version():
    """The paper's third version drops Ne3 and draws current while X
    precharges (T3 for type 3): the check must see it."""
    assert _dc_phases(spec.CellSpec("nand", 3, 3, "v3")) == [3]


# ---- UNMET.md holds every cell the generator accepts and LIBRARY does not build
CELLS_HEADING = "## Cells the generator accepts and the library does not build"


def braces(pattern: str) -> set:
    """bash brace expansion of one pattern: {a,b,4..6}, unnested."""
    m = re.search(r"\{([^{}]*)\}", pattern)
    if not m:
        return {pattern}
    items = []
    for part in m.group(1).split(","):
        r = re.fullmatch(r"(\d+)\.\.(\d+)", part)
        items += [str(i) for i in range(int(r.group(1)), int(r.group(2)) + 1)] if r else [part]
    return {n for it in items for n in braces(pattern[:m.start()] + it + pattern[m.end():])}


def unmet_cells(text: str) -> set:
    """Cell names of the table under CELLS_HEADING (its rows' backquoted patterns)."""
    if CELLS_HEADING not in text:
        raise AssertionError(f"UNMET.md has no section {CELLS_HEADING!r}")
    section = text.split(CELLS_HEADING, 1)[1].split("\n## ", 1)[0]
    rows = [l for l in section.splitlines() if re.match(r"\| \d+ \|", l)]
    if not rows:
        raise AssertionError("UNMET.md: the cells table has no rows")
    names = set()
    for row in rows:
        cols = [c.strip() for c in row.strip("|").split("|")]
        pats = re.findall(r"`([^`]+)`", cols[1])
        if not pats or not cols[2]:
            raise AssertionError(f"UNMET.md: a cells row without a pattern or a reason: {row}")
        for p in pats:
            names |= braces(p)
    return names


def accepted_names() -> set:
    """Every name afpg.spec accepts (drives 1-4 tried, so a new drive shows)."""
    out = set()
    for f in spec.FUNCTIONS:
        for d in range(1, spec.MAX_DEPTH + 1):
            for v in spec.VERSIONS:
                for t in spec.GATE_TYPES:
                    for drive in range(1, 5):
                        try:
                            out.add(spec.CellSpec(f, d, t, v, drive).name)
                        except spec.SpecError:
                            pass
    return out


def unmet_problems(text: str) -> list:
    listed, built = unmet_cells(text), {s.name for s in spec.LIBRARY}
    problems = [f"accepted, not built, not in UNMET.md: {n}" for n in sorted(accepted_names() - built - listed)]
    problems += [f"in UNMET.md but built: {n}" for n in sorted(listed & built)]
    for n in sorted(listed - built):
        try:
            spec.parse_name(n)
        except spec.SpecError as e:
            problems.append(f"in UNMET.md but not a name the generator accepts: {n} ({e})")
    return problems


def test_braces():
    assert braces("a{1,2}_b") == {"a1_b", "a2_b"}
    assert braces("n{1,2,4..6}t{1,3}") == {f"n{d}t{t}" for d in (1, 2, 4, 5, 6) for t in (1, 3)}


def test_unmet_lists_every_cell_not_built():
    assert unmet_problems((ROOT / "UNMET.md").read_text()) == []


@pytest.mark.parametrize("change,named", [
    (lambda t: re.sub(r"^\| 20 \|.*\n", "", t, flags=re.M), "afpg_nand9_v3t1_1"),
    (lambda t: t.replace("`afpg_nand{3,6,9}_v1t{1,3}_1`", "`afpg_nand{3,6}_v1t{1,3}_1`"), "afpg_nand9_v1t3_1"),
    (lambda t: t.replace("`afpg_nand{3,6,9}_v1t{1,3}_1`", "`afpg_nand{3,6,9}_{v1,v2}t{1,3}_1`"),
     "built: afpg_nand3_v2t3_1"),
    (lambda t: t.replace("`afpg_nand{3,6,9}_v1t{1,3}_1`", "`afpg_nand{3,6,9}_v1t{1,2,3}_1`"),
     "afpg_nand3_v1t2_1")])
def test_unmet_check_names_a_missing_or_wrong_cell(change, named):
    text = (ROOT / "UNMET.md").read_text()
    assert change(text) != text
    assert any(named in p for p in unmet_problems(change(text)))


@pytest.mark.parametrize("text", ["", "# Not met yet\n", CELLS_HEADING + "\n\n| # | cells | why |\n"])
def test_unmet_without_its_cells_table_fails(text):
    with pytest.raises(AssertionError, match="UNMET.md"):
        unmet_problems(text)


# ---- the issue cases: a miss passes only where UNMET.md lists it ------------
import issue_cases  # noqa: E402  (tests/ is on the path, as for conftest)


@pytest.mark.parametrize("rc,is_listed,ok", [
    (0, False, True), (0, True, True),        # a pass; listed: its row is out of date
    (1, True, True), (1, False, False),       # a miss: only a listed one passes the run
    (2, True, False), (2, False, False), (3, True, False),   # the case could not judge
    (None, True, False), (None, False, False)])              # it could not start
def test_issue_case_verdict(rc, is_listed, ok):
    lines, passed = issue_cases.judge({"c-x": rc}, {"c-x"} if is_listed else set())
    assert passed == ok and len(lines) == 1 and ("FAIL" in lines[0]) == (not ok), lines


def test_issue_case_one_miss_among_passes():
    """One unlisted miss among passes and a listed miss fails the run, naming it."""
    lines, passed = issue_cases.judge({"c-a": 0, "c-b": 1, "c-c": 1, "c-d": 0}, {"c-b"})
    assert not passed and [l for l in lines if "FAIL" in l] == [
        "[cases] c-c: exit 1, not listed in UNMET.md: FAIL"]


def test_issue_case_listed_but_never_run_fails():
    lines, passed = issue_cases.judge({"c-a": 0}, {"c-a", "c-gone"})
    assert not passed and any("c-gone" in l and "FAIL" in l for l in lines)


def test_unmet_lists_only_cases_that_run():
    names = {c for c, _ in issue_cases.CASES}
    assert issue_cases.listed((ROOT / "UNMET.md").read_text()) <= names


@pytest.mark.parametrize("text", ["", "# Not met yet\n",
                                  issue_cases.HEADING + "\n\n| 1 | no case named | 28 |\n"])
def test_unmet_without_its_cases_table_fails(text):
    with pytest.raises(SystemExit, match="UNMET.md"):
        issue_cases.listed(text)


def _case(folder, name, body, readme=True):
    d = folder / "cases" / name
    d.mkdir(parents=True)
    (d / "run.sh").write_text(f"#!/usr/bin/env bash\n{body}\n")
    if readme:
        (d / "README.md").write_text(f"# {name}\n")


@pytest.mark.parametrize("extra,ok", [
    (None, True),                              # the listed case and the pass only
    (("c-new", "exit 1", True), False),        # a case folder no list names still runs
    (("c-new", "exit 0", True), True),
    (("c-new", "exit 2", True), False),
    (("c-empty", "exit 0", False), False)])    # no README: not a case that can run
def test_issue_cases_run_every_folder(tmp_path, capsys, extra, ok):
    _case(tmp_path, "c-pass", "exit 0")
    _case(tmp_path, "c-listed", "exit 1")
    if extra:
        _case(tmp_path, extra[0], extra[1], extra[2])
    unmet = tmp_path / "UNMET.md"
    unmet.write_text(f"{issue_cases.HEADING}\n\n| # | case |\n|---|---|\n| 1 | `c-listed` | 1 |\n")
    rc = issue_cases.main(["--shared", str(tmp_path), "--unmet", str(unmet)],
                          cases=(("c-pass", 1), ("c-listed", 2)))
    out = capsys.readouterr().out
    assert (rc == 0) == ok, out
    assert "[cases] c-listed: miss, listed in UNMET.md" in out and "[cases] c-pass: pass" in out


def test_issue_cases_missing_folder_fails(tmp_path, capsys):
    unmet = tmp_path / "UNMET.md"
    unmet.write_text(f"{issue_cases.HEADING}\n\n| # | case |\n")
    assert issue_cases.main(["--shared", str(tmp_path), "--unmet", str(unmet)],
                            cases=(("c-gone", 1),)) == 1
    assert "[cases] c-gone: could not run: FAIL" in capsys.readouterr().out
