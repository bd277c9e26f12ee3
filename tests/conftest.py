"""Shared test plumbing: every gate is a Make rule; a test asks Make for it, so
the tests and `make signoff` run the very same checks."""
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def make(target: str) -> str:
    r = subprocess.run(["make", "--no-print-directory", f"-j{len(os.sched_getaffinity(0))}", target], cwd=ROOT,
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    if r.returncode != 0:
        pytest.fail(f"make {target} failed:\n" + "\n".join(out.splitlines()[-60:]),
                    pytrace=False)
    return out


@pytest.fixture(scope="session")
def cells():
    from afpg.spec import LIBRARY
    return [s.name for s in LIBRARY]
