"""Level 1b (after the Fig. 8 bench): the charge-sharing stage on missing or
garbled input and its JSON read back garbled. Each must fail (exit 1, or an
InputError) naming the file and what it lacks; none may read as a figure."""
import json
import re
import shutil

import pytest

from afpg.charz import sharing
from afpg.inputs import InputError
from conftest import ROOT, make
from tools import garble, killed_mark, killing, path_without, stage

CORNER = "typ_1p20V_25C"
JSON = ROOT / "build" / "sharing" / f"{CORNER}.json"
CELLS = ["afpg_nand3_c4t1_1", "afpg_nand3_c4t3_1", "afpg_nand3_v2t1_1", "afpg_nand3_v2t3_1"]


@pytest.fixture(scope="module", autouse=True)
def built():
    make(str(JSON.relative_to(ROOT)))


def test_json_control_reads():
    assert set(sharing.read(JSON, CORNER)) == set(sharing.FAMILIES)


def _edit(fn):
    def apply(path):
        res = json.loads(path.read_text())
        fn(res)
        path.write_text(json.dumps(res))
    return apply


JSON_GARBLES = {
    "removed": (lambda p: garble(p, "removed"), "missing input"),
    "emptied": (lambda p: garble(p, "emptied"), "empty"),
    "truncated": (lambda p: garble(p, "truncated"), "not JSON"),
    "unparsable": (lambda p: garble(p, "unparsable"), "not JSON"),
    "family_dropped": (_edit(lambda r: r.pop("c4")), "no family c4"),
    "figure_null": (_edit(lambda r: r["v2"].update(x_held=None)), "family v2 has no number x_held"),
    "figure_nan": (lambda p: p.write_text(p.read_text().replace('"x_min": ', '"x_min": NaN, "_was": ', 1)),
                   "has no number x_min"),
    "other_corner": (_edit(lambda r: r["v2"].update(vdd=1.08)), "not at typ_1p20V_25C"),
}


@pytest.mark.parametrize("how", list(JSON_GARBLES))
def test_garbled_json(how, tmp_path):
    path = tmp_path / JSON.name
    shutil.copy(JSON, path)
    edit, named = JSON_GARBLES[how]
    edit(path)
    with pytest.raises((InputError, FileNotFoundError), match=named) as e:
        sharing.read(path, CORNER)
    assert str(path) in str(e.value)


def inputs(tmp_path):
    build = tmp_path / "build"
    for c in CELLS:
        (build / c / "ext").mkdir(parents=True)
        shutil.copy(ROOT / "build" / c / "ext" / f"{c}.pex.spice", build / c / "ext")
    return build


def run(build, tmp_path, env=None):
    return stage("afpg.charz.sharing", "--corner", CORNER, "--build", build,
                 "--out", tmp_path / "out" / JSON.name, env=env)


NETLIST_GARBLES = {"removed": "missing input", "emptied": "empty", "truncated": r"has no \.ends|incomplete card",
                   "unparsable": "line 2 does not parse"}


@pytest.mark.parametrize("how", list(NETLIST_GARBLES))
def test_garbled_netlist(how, tmp_path):
    build = inputs(tmp_path)
    net = build / CELLS[3] / "ext" / f"{CELLS[3]}.pex.spice"      # the last one read
    garble(net, how)
    rc, out = run(build, tmp_path)
    assert rc == 1 and "Traceback" not in out, out[-1500:]
    assert str(net) in out and re.search(NETLIST_GARBLES[how], out), out[-1500:]
    assert not (tmp_path / "out").exists()


def test_ngspice_off_path(tmp_path):
    rc, out = run(inputs(tmp_path), tmp_path, env={"PATH": path_without("ngspice", tmp_path)})
    assert rc == 1 and "ngspice not found on PATH" in out and "Traceback" not in out, out[-1500:]
    assert not (tmp_path / "out" / JSON.name).exists()


def test_ngspice_killed(tmp_path):
    rc, out = run(inputs(tmp_path), tmp_path, env={"PATH": killing("ngspice", 5, tmp_path)})
    assert killed_mark("ngspice", tmp_path).exists()
    assert rc == 1 and re.search(r"ngspice exited \d+ on \S+deck\.spice", out) and "Traceback" not in out, out[-1500:]
    assert not (tmp_path / "out" / JSON.name).exists()
