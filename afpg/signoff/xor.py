"""No library cell is a kit cell in disguise: XOR of Activ, GatPoly and Metal1
of the library cell against every cell of the kit stdcell GDS (read in place).

A kit cell is reported equal when all three layers XOR to nothing, either with
both cells at their own origin or with their boxes aligned (lower-left of the
prBoundary, or of the cell bbox when a cell has none). Pass = no equal cell.

The check proves each run that it can fail: before the library cell it compares a kit
cell (SELF_CHECK) with the library and must find that very cell.

    python3 -m afpg.signoff.xor <cell> [--gds PATH]
writes build/<cell>/xor/report.txt.
"""
import argparse
import pathlib
import time

import klayout.db as kdb

from .. import tech
from ..inputs import InputError, need, read_gds

COMPARED = ("Activ", "GatPoly", "Metal1")
SELF_CHECK = "sg13g2_nand3_1"


def _regions(layout: kdb.Layout, cell: kdb.Cell) -> dict:
    """Flattened, merged region of each compared layer (database units)."""
    out = {}
    for name in COMPARED:
        ln, dt = tech.LAYERS[name]
        li = layout.find_layer(ln, dt)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    return out


def _anchor(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Point:
    """Lower-left of the placement box: prBoundary if drawn, else the bbox."""
    li = layout.find_layer(*tech.LAYERS["prBoundary"])
    box = kdb.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else kdb.Box()
    if box.empty():
        box = cell.bbox()
    return box.p1


def _load(gds: pathlib.Path) -> kdb.Layout:
    return read_gds(gds)


def equal_kit_cells(gds: pathlib.Path, topcell: str, kit_gds: pathlib.Path = tech.KIT_GDS) -> list:
    """(kit cell, alignment) for every kit cell whose three layers equal the library cell's."""
    ours_ly = _load(gds)
    ours = ours_ly.cell(topcell)
    if ours is None:
        raise InputError(f"{gds} has no cell {topcell!r}")
    kit_ly = _load(kit_gds)
    if abs(ours_ly.dbu - kit_ly.dbu) > 1e-12:
        raise ValueError(f"database units differ: {ours_ly.dbu} vs kit {kit_ly.dbu}")
    mine = _regions(ours_ly, ours)
    if all(r.is_empty() for r in mine.values()):
        raise InputError(f"{topcell} has none of {COMPARED}: nothing to compare")
    my_anchor = _anchor(ours_ly, ours)
    found = []
    for kc in kit_ly.each_cell():
        theirs = _regions(kit_ly, kc)
        shift = my_anchor - _anchor(kit_ly, kc)
        for label, vec in (("origin", kdb.Vector()), ("box", shift)):
            if label == "box" and vec == kdb.Vector():
                continue                       # same placement as origin-aligned
            t = kdb.Trans(vec)
            if all((mine[n] ^ theirs[n].transformed(t)).is_empty() for n in COMPARED):
                found.append((kc.name, label))
    return found


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="XOR of Activ/GatPoly/Metal1 against every kit stdcell")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="layout to check (default build/<cell>/<cell>.gds)")
    a = ap.parse_args(argv)
    base = pathlib.Path("build") / a.cell
    gds = pathlib.Path(a.gds) if a.gds else base / f"{a.cell}.gds"
    need(gds)
    t0 = time.monotonic()
    lines = []
    self_hits = equal_kit_cells(tech.KIT_GDS, SELF_CHECK)
    self_ok = any(name == SELF_CHECK for name, _ in self_hits)
    lines.append(f"self-check: kit {SELF_CHECK} against the kit finds "
                 f"{', '.join(f'{n} ({al})' for n, al in self_hits) or 'nothing'}"
                 f" -> {'ok' if self_ok else 'BROKEN (the check cannot fail)'}")
    hits = equal_kit_cells(gds, a.cell)
    lines.append(f"{a.cell}: layers {'/'.join(COMPARED)} equal to kit cells: "
                 f"{', '.join(f'{n} ({al})' for n, al in hits) or 'none'}")
    passed = self_ok and not hits
    lines.append(f"verdict: {'PASS' if passed else 'FAIL'}")
    out = base / "xor" / "report.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(f"[xor] {l}" for l in lines) + f"\n[xor] {time.monotonic() - t0:.1f} s -> {out}")
    return 0 if passed else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
