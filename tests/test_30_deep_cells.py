"""Level 3: the deeper cells (NAND6, NAND9, both types) through every per-cell
gate, then the library together: every cell abutting every other, every
cell's extraction one file run after run, the cell report and the release
tree equal to a fresh build."""
import pytest

from afpg.spec import LIBRARY
from conftest import ROOT, gate_cases, make, prebuild
from tools import stage

DEEP = [s.name for s in LIBRARY if s.depth != 3]


@pytest.fixture(scope="module", autouse=True)
def built():
    prebuild(DEEP + ["build/abutment/library.ok"])


@pytest.mark.parametrize("cell,gate", gate_cases(DEEP))
def test_gate(cell, gate):
    make(f"build/{cell}/{gate}")


def test_library_abutment():
    make("build/abutment/library.ok")


@pytest.mark.parametrize("cell", [s.name for s in LIBRARY])
def test_extraction_is_one_file_run_after_run(cell, tmp_path):
    """Two extractions of one built GDS give byte-identical netlists (Magic
    writes capacitor cards, and a card's two nodes, in either order from run
    to run; afpg.extract puts them in one form)."""
    gds = ROOT / "build" / cell / f"{cell}.gds"
    texts = {}
    for k in (1, 2):
        rc, out = stage("afpg.extract", cell, "--gds", gds, "--out", tmp_path / f"run{k}")
        assert rc == 0, out[-800:]
        for kind in ("lvs", "pex"):
            texts.setdefault(kind, []).append((tmp_path / f"run{k}" / f"{cell}.{kind}.spice").read_bytes())
    assert all(a == b for a, b in texts.values()), [k for k, (a, b) in texts.items() if a != b]


def test_cell_report_matches_fresh():
    make("build/report.ok")


def test_committed_release_matches_fresh_build():
    make("build/release.ok")
