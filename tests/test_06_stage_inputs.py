"""Level 0: every stage of the library's command line, run before its inputs
exist (in an empty folder), fails with exit status 1 and one line naming the
missing input, and writes nothing. (Bad parameters: test_01; no kit:
test_02.) The stages that read nothing but the description (afpg.cdl,
afpg.layout, afpg.lef, afpg.report, afpg.charz.prelayout) are not here:
they have no input to miss."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT

CELL = "afpg_nand3_v2t3_1"
# stage -> arguments, and what the one line must name (a path or a view)
STAGES = {
    "afpg.extract": ([CELL], f"build/{CELL}/{CELL}.mag"),
    "afpg.signoff.drc": ([CELL], f"build/{CELL}/{CELL}.gds"),
    "afpg.signoff.abutment": ([CELL], f"build/{CELL}/{CELL}.gds"),
    "afpg.signoff.abutment --library": (["--library"], "build/afpg_nand3_v2t3_1/afpg_nand3_v2t3_1.gds"),
    "afpg.signoff.lvs": ([CELL], f"build/{CELL}/{CELL}.gds"),
    "afpg.signoff.xor": ([CELL], f"build/{CELL}/{CELL}.gds"),
    "afpg.signoff.lefcheck": ([CELL], f"build/{CELL}/{CELL}.gds"),
    "afpg.signoff.pinaccess": ([CELL], f"build/{CELL}/{CELL}.lef"),
    "afpg.charz.functional": ([CELL], f"build/{CELL}/ext/{CELL}.pex.spice"),
    "afpg.liberty": ([CELL], f"build/{CELL}/ext/{CELL}.pex.spice"),
    "afpg.verilog": ([CELL], f"build/{CELL}/{CELL}__typ_1p20V_25C.lib"),
    "afpg.charz.arccheck": ([CELL], f"build/{CELL}/{CELL}__typ_1p20V_25C.lib"),
    "afpg.audit.check": ([CELL], f"build/{CELL}/{CELL}__typ_1p20V_25C.lib"),
    "afpg.charz.sharing": ([], "build/afpg_nand3_c4t1_1/ext/afpg_nand3_c4t1_1.pex.spice"),
    "afpg.conventional_report": ([], "build/"),
    "afpg.release": (["--out", "rel"], f"build/{CELL}/{CELL}__typ_1p20V_25C.lib"),
    "afpg.signoff.release_check": ([], "missing input lib"),
    "afpg.charz.libcompare": (["a.lib", "b.lib"], "a.lib"),
    "afpg.phasecheck": (["pipe.v", "--spec", "spec.toml"], "pipe.v"),
    "afpg.block": ([], "tests/cases/block/spec.toml"),
    "tests.damage": ([CELL], f"build/{CELL}/{CELL}.gds"),
}


@pytest.mark.parametrize("stage", STAGES)
def test_stage_before_its_inputs_fails_naming_one_and_writes_nothing(stage, tmp_path):
    module, *extra = stage.split()
    args, names = STAGES[stage]
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    r = subprocess.run([sys.executable, "-m", module, *extra, *args], cwd=tmp_path, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert r.returncode == 1, (r.returncode, r.stdout[-400:], r.stderr[-800:])
    assert len(lines) == 1 and names in lines[0], (lines, r.stdout[-400:])
    assert not any(tmp_path.iterdir()), sorted(p.name for p in tmp_path.rglob("*"))
