"""The cases the project's issues name, run after the tests (`make test`).

    python3 -m tests.issue_cases [--shared DIR] [--unmet FILE]

Each case is a folder `<shared>/cases/c-*/` holding a README and a `run.sh`,
run with bash from the project root once the library is built. Every case of
the fixed list below runs, and every other case folder found there too, so
none an issue names is left out.

Verdicts: exit 0 passes. Exit 1 is a miss: it fails this run unless UNMET.md
lists the case in its table of issue cases that still fail, where it stays
(printed as a miss) until it passes. Any other exit (2 is a case's own
"set-up trouble"), a case folder or run.sh missing, or a case UNMET.md lists
that no list here names fails the run: a case that cannot run is never a
pass. A listed case that passes is printed as such (its row is out of date);
it does not fail the run, as one pass of a case whose fault shows only on
some runs proves nothing.
"""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# (case, issue), in the order CI needs them: the central cell first
CASES = (("c-arc-units", 27), ("c-release-sim", 28), ("c-pex-nocap", 29),
         ("c-empty-cell", 30), ("c-pex-twice", 31), ("c-xor-disguise", 32), ("c-verilog-edge", 40),
         ("c-liberty-halved", 41), ("c-report-area", 42), ("c-report-minmax", 42))
HEADING = "## Issue cases that still fail"


def listed(unmet: str) -> set:
    """The case names in UNMET.md's table of issue cases that still fail."""
    if HEADING not in unmet:
        raise SystemExit(f"issue cases: UNMET.md has no section {HEADING!r}")
    section = unmet.split(HEADING, 1)[1].split("\n## ", 1)[0]
    rows = [r for r in section.splitlines() if re.match(r"\| \d+ \|", r)]
    names = [re.search(r"`(c-[\w-]+)`", r) for r in rows]
    if not all(names):
        raise SystemExit(f"issue cases: UNMET.md rows without a `c-...` case: "
                         f"{[r for r, n in zip(rows, names) if not n]}")
    return {n.group(1) for n in names}


def judge(results: dict, misses: set) -> tuple:
    """results: case -> exit status (None: it could not start). Returns
    (lines, passed)."""
    lines, ok = [], True
    for case in sorted(misses - set(results)):
        lines.append(f"[cases] {case}: listed in UNMET.md, but no case of that name runs: FAIL")
        ok = False
    for case, rc in results.items():
        if rc == 0:
            note = " (listed in UNMET.md as a miss: its row is out of date)" if case in misses else ""
            lines.append(f"[cases] {case}: pass{note}")
        elif rc == 1 and case in misses:
            lines.append(f"[cases] {case}: miss, listed in UNMET.md")
        else:
            why = ("could not run" if rc is None else "exit 1, not listed in UNMET.md" if rc == 1
                   else f"exit {rc}: the case could not judge")
            lines.append(f"[cases] {case}: {why}: FAIL")
            ok = False
    return lines, ok


def run(case: pathlib.Path):
    script = case / "run.sh"
    if not (case / "README.md").is_file() or not script.is_file():
        print(f"[cases] {case}: no README.md and run.sh")
        return None
    print(f"[cases] {case.name}: bash {script}", flush=True)
    return subprocess.run(["bash", str(script)], cwd=ROOT, stdin=subprocess.DEVNULL).returncode


def main(argv=None, cases=CASES):
    ap = argparse.ArgumentParser(prog="tests.issue_cases")
    ap.add_argument("--shared", default=str(ROOT.parent / "shared"), help="folder holding cases/")
    ap.add_argument("--unmet", default=str(ROOT / "UNMET.md"))
    a = ap.parse_args(argv)
    folder = pathlib.Path(a.shared) / "cases"
    misses = listed(pathlib.Path(a.unmet).read_text())
    found = sorted(p.name for p in folder.glob("c-*") if p.is_dir()) if folder.is_dir() else []
    names = [c for c, _ in cases] + [c for c in found if c not in dict(cases)]
    results = {c: run(folder / c) for c in names}
    lines, ok = judge(results, misses)
    print("\n".join(lines))
    print(f"[cases] {len(results)} cases from {folder}: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
