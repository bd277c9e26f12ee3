"""Planted bugs: each is a patch under tests/patches/ whose first lines say it
is a deliberate test bug. It is applied to a copy of afpg/ (never to the
product, which has no switch for it); the copy builds what the bug touches,
and the product's own gate must fail on that, for the bug's reason.

    python3 -m tests.planted <bug> <cell>     -> build/<cell>/planted/<bug>/

Exit 0 when the gate failed for the bug's reason (the bug is caught), 1 when
it passed, failed for another reason, crashed, or the patch no longer applies.
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = ROOT / "tests" / "patches"

# bug -> the patched copy's build command, the product's gate on its output,
# and the reason the gate must give. {cell} and {work} are filled in.
BUGS = {
    "no_psd_reach": {
        "build": ["afpg.layout", "{cell}", "--build", "{work}/build"],
        "gate": ["afpg.signoff.abutment", "{cell}", "--gds", "{work}/build/{cell}/{cell}.gds",
                 "--out", "{work}/abutment"],
        "reason": r"\bpSD\.b:\d+",
    },
}


def _run(args, cwd, pythonpath, log: pathlib.Path):
    env = dict(os.environ, PYTHONPATH=str(pythonpath))
    r = subprocess.run([sys.executable, "-m", *args], cwd=cwd, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log.write_text(r.stdout + r.stderr)
    return r.returncode, r.stdout + r.stderr


def patched_copy(bug: str, dest: pathlib.Path) -> pathlib.Path:
    """afpg/ copied to dest/ with the bug's patch applied; raises if it does not apply."""
    patch = PATCHES / f"{bug}.patch"
    if "deliberate test bug" not in patch.read_text().split("\n---", 1)[0]:
        raise RuntimeError(f"{patch} does not say it is a deliberate test bug")
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(ROOT / "afpg", dest / "afpg", ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(dest), "-i", str(patch)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply to afpg/ any more:\n{r.stdout}{r.stderr}")
    return dest


def failures_on_copy(bug: str, dest: pathlib.Path, test_file, select: str) -> tuple:
    """pytest run from a copy of afpg/ with the bug (its afpg/ first on the
    path) on the tests of `test_file` that `select` picks: (exit, names of
    the tests that failed, the run's last output)."""
    src = patched_copy(bug, dest)
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-k", select,
                        str(test_file)], cwd=src, capture_output=True, text=True)
    return r.returncode, re.findall(r"^FAILED \S+::(\S+)", r.stdout, re.M), r.stdout[-3000:]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m tests.planted")
    ap.add_argument("bug", choices=sorted(BUGS))
    ap.add_argument("cell")
    a = ap.parse_args(argv)
    bug = BUGS[a.bug]
    work = (ROOT / "build" / a.cell / "planted" / a.bug).resolve()
    src = patched_copy(a.bug, work / "src")
    fill = lambda args: [s.format(cell=a.cell, work=work) for s in args]
    rc, out = _run(fill(bug["build"]), src, src, work / "build.out")
    if rc != 0:
        print(f"planted {a.bug} {a.cell}: the patched copy did not build (exit {rc}), see {work}/build.out")
        return 1
    rc, out = _run(fill(bug["gate"]), ROOT, ROOT, work / "gate.out")
    caught = rc == 1 and "Traceback" not in out and re.search(bug["reason"], out) is not None
    last = out.strip().splitlines()[-1] if out.strip() else "(no output)"
    print(f"planted {a.bug} {a.cell}: gate exit {rc}, {'caught' if caught else 'NOT caught'} "
          f"(wanted {bug['reason']!r}): {last}")
    return 0 if caught else 1


if __name__ == "__main__":
    sys.exit(main())
