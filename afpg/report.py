"""reports/cells.md: per cell its size, devices, stated phase widths, and area
per input against the kit's static equivalent built from chained
sg13g2_nand4_1 (kit cell sizes read from the kit LEF, never retyped).

    python3 -m afpg.report --out build/report/cells.md   (make report copies it to reports/)
    python3 -m afpg.report --check reports/cells.md     the committed copy against a
                                                        fresh one made in memory
A committed copy that is missing, empty or differs in any line fails the
check (exit 1) naming the file and the first line that differs. Before a
report is written or compared, afpg.report_audit.cells holds each of its
figures to the LEF macros, the schematics and the kit LEF with readers of
its own: a report that does not state them is neither written nor passed.
"""
import argparse
import pathlib
import re

from . import tech
from .inputs import need
from .charz.grid import GAP, LOADS
from .layout import geometry
from .report_audit import cells as cells_audit
from .spec import LIBRARY
from .topology import build

# A static NAND of n inputs from the kit: ceil(n/4) nand4_1 (unused inputs
# tied high), their outputs OR-ed (NAND of ANDs = OR of NANDs).
OR_OF = {2: "sg13g2_or2_1", 3: "sg13g2_or3_1"}
# The figure the NAND9 is asked to meet (um^2 per input, the chain's own).
TARGET_DEPTH = 9


def kit_area(cell: str) -> float:
    text = tech.KIT_LEF.read_text()
    m = re.search(rf"MACRO {cell}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise ValueError(f"no MACRO {cell} with a SIZE in {tech.KIT_LEF}")
    return float(m.group(1)) * float(m.group(2))


def static_equivalent(n: int) -> tuple:
    """(description, area um^2) of the kit chain for an n-input NAND."""
    k = -(-n // 4)
    parts = [("sg13g2_nand4_1", k)] + ([(OR_OF[k], 1)] if k > 1 else [])
    text = " + ".join(f"{c} x {m}" if m > 1 else c for c, m in parts)
    return text, sum(kit_area(c) * m for c, m in parts)


def rows() -> list:
    out = []
    for s in LIBRARY:
        g = geometry(s)
        w, h = g.width / 1000, g.height / 1000
        area = w * h
        chain, chain_area = static_equivalent(s.depth)
        out.append(dict(cell=s.name, width=w, height=h, area=area,
                        devices=len(build(s).devices), phase=s.phase_ns,
                        per_input=area / s.depth, chain=chain,
                        chain_per_input=chain_area / s.depth, chain_area=chain_area,
                        depth=s.depth))
    return out


def text() -> str:
    rs = rows()
    L = ["# Cells of afpg_stdcell", "",
         "Made by `make report` (`python3 -m afpg.report`); `make test` regenerates it at the "
         "commit that holds this file and fails on any difference (`build/report.ok`); "
         "`afpg.report_audit.cells` holds each figure to the cells' LEF and schematics and "
         "to the kit LEF, apart from the code that writes it.",
         "Phase: the width of each of T1..T4 the cell states, phases "
         f"{GAP:g} ns apart; every functional run and characterization uses it "
         f"(largest Liberty load {max(LOADS) * 1000:g} fF).", "",
         "| cell | width um | area um2 | devices | phase ns | period ns | um2/input | static equivalent | its um2 | its um2/input |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        L.append(f"| {r['cell']} | {r['width']:.2f} | {r['area']:.2f} | {r['devices']} | "
                 f"{r['phase']:.1f} | {4 * (r['phase'] + GAP):.1f} | {r['per_input']:.2f} | "
                 f"{r['chain']} | {r['chain_area']:.2f} | {r['chain_per_input']:.2f} |")
    deep = [r for r in rs if r["depth"] == TARGET_DEPTH]
    L += ["", f"Target: a NAND{TARGET_DEPTH} at or below its static chain's area per input."]
    for r in deep:
        met = r["per_input"] <= r["chain_per_input"] + 1e-9
        L.append(f"- {r['cell']}: {r['per_input']:.2f} um2/input against "
                 f"{r['chain_per_input']:.2f}: {'met' if met else 'NOT met (UNMET.md)'}")
    return "\n".join(L) + "\n"


def first_difference(path, fresh: str):
    """None when the file at `path` holds `fresh` to the letter, otherwise
    '<path>:<line>: ...' at the first line that differs."""
    committed = need(path, "make report writes it").read_text()
    if committed == fresh:
        return None
    a, b = committed.splitlines(), fresh.splitlines()
    for n, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return f"{path}:{n}: committed {x!r}, fresh {y!r}"
    n = min(len(a), len(b)) + 1
    if len(a) > len(b):
        return f"{path}:{n}: a line the fresh report does not hold: {a[n - 1]!r}"
    if len(b) > len(a):
        return f"{path}:{n}: ends where the fresh report goes on with {b[n - 1]!r}"
    return f"{path}: differs from the fresh report at the end of a line or of the file"


def write_or_check(prog: str, default_out: str, make_text, audit, argv) -> int:
    """--out FILE writes the report; --check FILE compares a committed copy
    with a fresh one made in memory (nothing written). Either way the fresh
    report goes through audit(text, name) first, the check apart from the
    code that wrote it: any line it returns fails the run and nothing is
    written."""
    ap = argparse.ArgumentParser(prog=f"python3 -m {prog}")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--out", default=default_out)
    mode.add_argument("--check", metavar="COMMITTED")
    a = ap.parse_args(argv)
    body = make_text()                 # every input read before anything is written
    problems = audit(body, a.check or a.out)
    if a.check:
        problem = first_difference(a.check, body)
        problems += [problem] if problem else []
    for p in problems:
        print(f"[report] FAIL {p}")
    if problems:
        return 1
    if a.check:
        print(f"[report] PASS: {a.check} equals a fresh report, and every figure states its source")
        return 0
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    print(f"[report] {out}: every figure states its source")
    return 0


def main(argv=None):
    return write_or_check("afpg.report", "build/report/cells.md", text, cells_audit.audit, argv)


if __name__ == "__main__":
    from .cli import run
    run(main, kit=True)
