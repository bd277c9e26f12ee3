"""No library cell is a kit cell in disguise: XOR of Activ, GatPoly and Metal1
of the library cell against every cell of the kit stdcell GDS (read in place).

Each kit cell is compared in each of the eight orientations (the four a row
allows, R0, MY, MX and R180, and the four turned a quarter), wherever it lies:
  whole  the library cell's three layers XOR to nothing against the kit cell's,
         the two aligned by the lower-left of the three layers' bounding box;
  part   inside the kit cell's placement box (prBoundary, else its bbox), put
         where one of its transistor gates (GatPoly over Activ) lies on one of
         the library cell's, the three layers clipped to that box XOR to
         nothing: the kit cell is one row of a double-height cell, or a piece
         of a wider one.
A kit cell with no transistor gate (the antenna diode) is anchored on an Activ
shape clear of its box's edge instead, one with neither (the fill cells: their
Activ runs along the rails to the box's edges, their poly crosses no Activ) on
a GatPoly shape clear of it. Pass = no kit cell found.

The check proves each run that it can fail: before the library cell it compares
a kit cell (SELF_CHECK) and that cell stacked as a double row (R0 below, MX
above) with the kit, and must find the cell whole and both rows.

    python3 -m afpg.signoff.xor <cell> [--gds PATH]
writes build/<cell>/xor/report.txt when it checks the cell's own layout; a
layout named by --gds is reported on stdout only, never over the cell's record.
"""
import argparse
import functools
import pathlib
import time

import klayout.db as kdb

from .drawn import region
from .. import tech
from ..inputs import InputError, need, read_gds

COMPARED = ("Activ", "GatPoly", "Metal1")
SELF_CHECK = "sg13g2_nand3_1"
ORIENTATIONS = {"R0": kdb.Trans.R0, "MY": kdb.Trans.M90, "MX": kdb.Trans.M0,
                "R180": kdb.Trans.R180, "R90": kdb.Trans.R90, "R270": kdb.Trans.R270,
                "MXR90": kdb.Trans.M45, "MYR90": kdb.Trans.M135}


class Shapes:
    """A cell's three compared layers (merged), its placement box, and the
    shapes a placement is anchored on: transistor gates, else Activ, else
    GatPoly, each kept as (left, bottom, width, height) of its bounding box."""

    def __init__(self, layers: dict, box: kdb.Box):
        self.layers, self.box = layers, box
        self.bbox = kdb.Region()
        for r in layers.values():
            self.bbox += r
        self.bbox = self.bbox.bbox()
        self.anchors = {"gate": (layers["GatPoly"] & layers["Activ"]).merged(),
                        "Activ": layers["Activ"], "GatPoly": layers["GatPoly"]}
        self.keys = {kind: {_key(p) for p in r.each()} for kind, r in self.anchors.items()}

    @classmethod
    def of(cls, ly: kdb.Layout, cell: kdb.Cell) -> "Shapes":
        box = region(ly, cell, "prBoundary").bbox()
        layers = {n: region(ly, cell, n).merged() for n in COMPARED}
        return cls(layers, box if not box.empty() else cell.bbox())

    def transformed(self, t) -> "Shapes":
        return Shapes({n: r.transformed(t) for n, r in self.layers.items()}, self.box.transformed(t))

    def clear_anchors(self):
        """(kind, keys lowest-left first) of the gates clear of the box's edge,
        else of the Activ, else of the GatPoly shapes clear of it; None for a
        cell with none of them (compared whole only).
        Such a shape lies whole in any copy of the box's contents."""
        inner = kdb.Region(self.box.enlarged(-1, -1))
        for kind, shapes in self.anchors.items():
            clear = sorted(_key(p) for p in shapes.inside(inner).each())
            if clear:
                return kind, clear
        return None


def _key(p: kdb.Polygon) -> tuple:
    b = p.bbox()
    return b.left, b.bottom, b.width(), b.height()


def _equal(a: dict, b: dict) -> bool:
    return all((a[n] ^ b[n]).is_empty() for n in COMPARED)


def _clip(layers: dict, box: kdb.Box) -> dict:
    w = kdb.Region(box)
    return {n: r & w for n, r in layers.items()}


def _moved(layers: dict, shift: kdb.Vector) -> dict:
    return {n: r.moved(shift) for n, r in layers.items()}


@functools.lru_cache(maxsize=2)
def _placed_kit(kit_ly: kdb.Layout) -> list:
    """(kit cell, [(orientation, its Shapes so placed, clear anchors, its
    layers clipped to its box)]) for every cell of the kit, read once per kit layout."""
    out = []
    for kc in kit_ly.each_cell():
        shapes = Shapes.of(kit_ly, kc)
        placed = []
        for name, rot in ORIENTATIONS.items():
            kit = shapes.transformed(kdb.Trans(rot))
            placed.append((name, kit, kit.clear_anchors(), _clip(kit.layers, kit.box)))
        out.append((kc.name, placed))
    return out


def _found_in(mine: Shapes, placed: list) -> list:
    """(orientation, None for the whole cell or the kit box where a part lies)
    for each place one kit cell, `placed` in every orientation, lies in `mine`."""
    out, seen = [], set()
    for name, kit, anchored, kit_in_box in placed:
        shifts = []
        if (mine.bbox.width(), mine.bbox.height()) == (kit.bbox.width(), kit.bbox.height()):
            shifts.append(mine.bbox.p1 - kit.bbox.p1)
        if anchored is not None:
            kind, keys = anchored
            (x, y, w, h), ours = keys[0], mine.keys[kind]
            shifts += [kdb.Vector(l - x, b - y) for l, b, w2, h2 in sorted(ours) if (w2, h2) == (w, h)]
            # every clear anchor of the kit cell lies in a copy: a cheap test before any XOR
            shifts = [v for v in shifts
                      if all((l + v.x, b + v.y, w2, h2) in ours for l, b, w2, h2 in keys)]
        for shift in shifts:
            box = kit.box.moved(shift)
            if box in seen:
                continue
            if _equal(mine.layers, _moved(kit.layers, shift)):
                out.append((name, None))
            elif _equal(_clip(mine.layers, box), _moved(kit_in_box, shift)):
                out.append((name, box))
            else:
                continue
            seen.add(box)
    return out


def equal_kit_cells(gds: pathlib.Path, topcell: str, kit_ly: kdb.Layout = None) -> list:
    """(kit cell, orientation, where) for every kit cell found in the library
    cell; `kit_ly` the kit GDS already read, else it is read here."""
    ours_ly = read_gds(gds)
    ours = ours_ly.cell(topcell)
    if ours is None:
        raise InputError(f"{gds} has no cell {topcell!r}")
    return found_in_kit(ours_ly, ours, kit_ly or read_gds(tech.KIT_GDS))


def found_in_kit(ours_ly: kdb.Layout, ours: kdb.Cell, kit_ly: kdb.Layout) -> list:
    """(kit cell, orientation, "whole" or "part: its box at (x, y) um") for
    each kit cell of `kit_ly` found in cell `ours`."""
    if abs(ours_ly.dbu - kit_ly.dbu) > 1e-12:
        raise ValueError(f"database units differ: {ours_ly.dbu} vs kit {kit_ly.dbu}")
    mine = Shapes.of(ours_ly, ours)
    if all(r.is_empty() for r in mine.layers.values()):
        raise InputError(f"{ours.name} has none of {COMPARED}: nothing to compare")
    um = kit_ly.dbu
    return [(name, o, "whole" if box is None
             else f"part: its box at ({box.left * um:.3f}, {box.bottom * um:.3f}) um")
            for name, placed in _placed_kit(kit_ly) for o, box in _found_in(mine, placed)]


def self_check(kit_ly: kdb.Layout) -> tuple:
    """(report line, ok): the kit's SELF_CHECK cell, and a double row of it
    (R0 below, MX above), must each be found in the kit: the cell whole, both rows."""
    src = kit_ly.cell(SELF_CHECK)
    if src is None:
        raise InputError(f"the kit GDS has no cell {SELF_CHECK}")
    ly = kdb.Layout()
    ly.dbu = kit_ly.dbu
    stack = ly.create_cell("self_check_stack")
    copy = ly.create_cell(SELF_CHECK)
    copy.copy_tree(src)
    h = Shapes.of(kit_ly, src).box.height()
    stack.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans()))
    stack.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans(kdb.Trans.M0, 0, 2 * h)))
    whole = [(n, o, w) for n, o, w in found_in_kit(kit_ly, src, kit_ly) if n == SELF_CHECK]
    rows = [(n, o, w) for n, o, w in found_in_kit(ly, stack, kit_ly) if n == SELF_CHECK]
    ok = (any(o == "R0" and w == "whole" for _, o, w in whole)
          and any(o == "R0" and w.startswith("part") for _, o, w in rows)
          and any(o == "MX" and w.startswith("part") for _, o, w in rows))
    line = (f"self-check: kit {SELF_CHECK} found in itself: {_names(whole) or 'nothing'}; "
            f"in its double row: {_names(rows) or 'nothing'} -> "
            f"{'ok' if ok else 'BROKEN (the check cannot fail)'}")
    return line, ok


def _names(hits) -> str:
    return ", ".join(f"{n} ({o}, {w})" for n, o, w in hits)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="XOR of Activ/GatPoly/Metal1 against every kit stdcell, "
                                 "in every orientation, whole and as a part")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="layout to check (default build/<cell>/<cell>.gds)")
    a = ap.parse_args(argv)
    base = pathlib.Path("build") / a.cell
    gds = pathlib.Path(a.gds) if a.gds else base / f"{a.cell}.gds"
    need(gds)
    t0 = time.monotonic()
    kit_ly = read_gds(tech.KIT_GDS)
    line, self_ok = self_check(kit_ly)
    lines = [line]
    hits = equal_kit_cells(gds, a.cell, kit_ly)
    lines.append(f"{a.cell}: layers {'/'.join(COMPARED)} equal to kit cells: {_names(hits) or 'none'}")
    passed = self_ok and not hits
    lines.append(f"verdict: {'PASS' if passed else 'FAIL'}")
    out = "stdout only"
    if not a.gds:
        out = base / "xor" / "report.txt"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines) + "\n")
    print("\n".join(f"[xor] {l}" for l in lines) + f"\n[xor] {time.monotonic() - t0:.1f} s -> {out}")
    return 0 if passed else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
