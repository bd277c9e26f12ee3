"""The two damage values of test_13_one_corner's functional case: a capacitor
from X to VSS (fF) in a copy of the extracted NAND3 where the worst slow sample
lies just past the valid band, and one where it lies just inside. A bisection
of a fixed number of steps from a value where slow passes (--lo) and one where
it fails (--hi); each step is one functional run at slow through the product's
command. Not run in CI; the test records the bracket it prints.

    python3 tests/bisect_slow_only.py --lo 0 --hi 20 --steps 12 [--run-dir DIR]
"""
import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]   # the tests' helpers and afpg
from test_13_one_corner import CELL, SLOW, damaged_netlist, functional, worst  # noqa: E402


def step(ff: float, run: pathlib.Path) -> tuple:
    run.mkdir(parents=True, exist_ok=True)
    rc, out = functional(damaged_netlist(run / f"{CELL}.spice", ff), SLOW, run / "bench")
    if rc not in (0, 1) or "functional " + SLOW not in out:
        sys.exit(f"no verdict at {ff:.4f} fF (exit {rc}):\n{out[-1500:]}")
    margin, cycle = worst(out, SLOW)
    print(f"{ff:.4f} fF: {'pass' if rc == 0 else 'FAIL'}, worst sample cycle {cycle}, "
          f"margin {margin * 1000:+.0f} mV", flush=True)
    return rc == 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 tests/bisect_slow_only.py")
    ap.add_argument("--lo", type=float, required=True, help="fF where slow passes")
    ap.add_argument("--hi", type=float, required=True, help="fF where slow fails")
    ap.add_argument("--steps", type=int, default=12)
    ap.add_argument("--run-dir", default=f"build/{CELL}/bisect_slow_only")
    a = ap.parse_args(argv)
    run = pathlib.Path(a.run_dir)
    lo, hi = round(a.lo, 4), round(a.hi, 4)
    if not step(lo, run) or step(hi, run):
        print("the bracket does not hold: --lo must pass and --hi fail at slow")
        return 1
    for _ in range(a.steps):
        mid = round((lo + hi) / 2, 4)
        if step(mid, run):
            lo = mid
        else:
            hi = mid
    print(f"just inside {lo:.4f} fF, just past {hi:.4f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
