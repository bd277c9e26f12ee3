"""Shared test plumbing: every gate is a Make rule; a test asks Make for it, so
the tests and `make signoff` run the very same checks.

A group of cells is first built in one parallel `make -k` (its result is not
judged there); then each gate is asked for in level order, so the first
failure names the lowest broken layer, and a gate already built costs nothing."""
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
JOBS = len(os.sched_getaffinity(0))

# Per-cell gates in level order: layout, connectivity, abstract views,
# extracted simulation, Liberty.
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
CELL_GATES = (["drc.ok", "abutment.ok", "lvs.ok", "lefcheck.ok", "xor.ok", "pinaccess.ok"]
              + [f"func_{k}.ok" for k in CORNERS] + [f"arc_{k}.ok" for k in CORNERS]
              + [f"audit_{k}.ok" for k in CORNERS])


def _make(targets, keep_going=False):
    cmd = ["make", "--no-print-directory", f"-j{JOBS}"] + (["-k"] if keep_going else []) + list(targets)
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)


def make(*targets: str) -> str:
    r = _make(targets)
    out = r.stdout + r.stderr
    if r.returncode != 0:
        pytest.fail(f"make {' '.join(targets)} failed:\n" + "\n".join(out.splitlines()[-60:]),
                    pytrace=False)
    return out


def prebuild(targets) -> None:
    """Build many targets at once on every core; failures show in the gate tests."""
    _make(targets, keep_going=True)


def gate_cases(cells) -> list:
    """(cell, gate) pairs, gate by gate (level order), then cell by cell."""
    return [pytest.param(c, g, id=f"{g}-{c}") for g in CELL_GATES for c in cells]
