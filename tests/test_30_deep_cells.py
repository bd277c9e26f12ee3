"""Level 3: the deeper cells (NAND6, NAND9, both types) through every per-cell
gate and their extraction one file run after run, then the library
together: every cell abutting every other, the cell report and the release
tree equal to a fresh build."""
import pytest

from afpg.spec import LIBRARY
from conftest import gate_cases, make, prebuild
from tools import assert_one_file_run_after_run

DEEP = [s.name for s in LIBRARY if s.depth != 3]


@pytest.fixture(scope="module", autouse=True)
def built():
    prebuild(DEEP + ["build/abutment/library.ok"])


@pytest.mark.parametrize("cell,gate", gate_cases(DEEP))
def test_gate(cell, gate):
    make(f"build/{cell}/{gate}")


def test_library_abutment():
    make("build/abutment/library.ok")


@pytest.mark.parametrize("cell", DEEP)
def test_extraction_is_one_file_run_after_run(cell, tmp_path):
    """Two extractions of one built GDS give byte-identical netlists (the
    NAND3s: test_12)."""
    assert_one_file_run_after_run(cell, tmp_path)


def test_cell_report_matches_fresh():
    make("build/report.ok")


def test_committed_release_matches_fresh_build():
    make("build/release.ok")
