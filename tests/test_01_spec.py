"""Level 0: the cell description, the topology and the schematic, no tools."""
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
