"""reports/cells.md: per cell its size, devices, stated phase widths, and area
per input against the kit's static equivalent built from chained
sg13g2_nand4_1 (kit cell sizes read from the kit LEF, never retyped).

    python3 -m afpg.report --out build/report/cells.md   (make report copies it to reports/)
"""
import argparse
import pathlib
import re

from . import tech
from .charz.grid import GAP, LOADS
from .layout import geometry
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
         "Written by `python3 -m afpg.report` (`make report`); CI compares it with a fresh copy.",
         "Phase: the width of each of T1..T4 the cell states, phases "
         f"{GAP:g} ns apart; every functional run and characterization uses it "
         f"(largest Liberty load {LOADS[-1] * 1000:g} fF).", "",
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


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m afpg.report")
    ap.add_argument("--out", default="build/report/cells.md")
    a = ap.parse_args(argv)
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text())
    print(f"[report] {out}")


if __name__ == "__main__":
    from .cli import run
    run(main, kit=True)
