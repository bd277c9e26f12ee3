"""Abutment check: cells in placed double rows, then the kit DRC on the array.

    python3 -m afpg.signoff.abutment <cell>      -> build/<cell>/abutment/
    python3 -m afpg.signoff.abutment --library   -> build/abutment/

Double rows alternate R0 / MX from the bottom, as initialize_floorplan
-additional_sites builds them. Each row starts and ends with a kit
sg13g2_inv_1 per single row (single rows alternate R0 / MX), shorter rows are
padded with kit sg13g2_fill_1 to the longest, and a full row of kit cells runs
under and over the array, so the outer VSS rails also meet kit rails.

One cell: three double rows of the cell three times, twice as placed
(abutted to itself) and once flipped in x (MY), so both left/right and
left/left edges meet; then the cell beside every kit cell one row high, as
a block would place them: each kit cell stands twice (R0 and MY) in rows
`cell | kit | cell | kit | ... | cell`, in both single rows of its column,
so both edges of every kit cell meet both sides of the cell in both of its
halves (lower row R0, upper row MX). Kit cells reach past their sides (pSD
up to 0.16 um, NWell 0.30 um), so a cell edge that suits inv_1 need not
suit them all; nearly every kit edge differs from the others near the side,
so all of them are placed. A type-1 cell whose layout is its type-3 twin's,
shape for shape (`geometry_differs`, texts aside: the deck reads no text),
takes the twin's result instead of a run of its own, as its
characterization does (afpg.charz.twin); Make builds the twin's first.

The library: every cell meets every cell (itself too) on every pair of
edges, each arrangement once in an R0 and once in an MX double row:
  right to left  - a de Bruijn sequence of the cells, all R0 (every ordered pair);
  right to right - each unordered pair as (R0, MY);
  left to left   - each unordered pair as (MY, R0).
The kit cells are read from the kit GDS at run time and instanced; nothing of
the kit is kept in the repository.
"""
import itertools
import pathlib

import klayout.db as db

from .. import tech
from ..charz.twin import twin_of
from ..spec import LIBRARY, parse_name
from ..inputs import read_gds
from . import drawn
from .drc import run_drc

KIT_CELL = "sg13g2_inv_1"
KIT_FILL = "sg13g2_fill_1"

def _copy_cell(ly: db.Layout, gds, name: str) -> db.Cell:
    src = gds if isinstance(gds, db.Layout) else _read(gds)
    c = src.cell(name)
    if c is None:
        raise RuntimeError(f"no cell {name} in {gds}")
    new = ly.create_cell(name)
    new.copy_tree(c)
    return new


def _read(gds) -> db.Layout:
    return read_gds(gds)


def _boundary(ly: db.Layout, cell: db.Cell) -> db.Box:
    return db.Region(cell.begin_shapes_rec(ly.layer(*tech.LAYERS["prBoundary"]))).bbox()


def _widths(gds, names) -> dict:
    ly = _read(gds)
    return {n: _boundary(ly, ly.cell(n)).width() for n in names}


def geometry_differs(gds_a, cell_a: str, gds_b, cell_b: str) -> list:
    """(layer, datatype) pairs on which two cells' shapes differ, texts aside."""
    a, b = _read(gds_a), _read(gds_b)
    out = []
    for info in sorted({(i.layer, i.datatype) for ly in (a, b) for i in ly.layer_infos()}):
        ra, rb = (db.Region(ly.cell(c).begin_shapes_rec(ly.layer(*info)))
                  for ly, c in ((a, cell_a), (b, cell_b)))
        if not (ra ^ rb).is_empty():
            out.append(info)
    return out


def kit_row_cells(gds=None) -> dict:
    """name -> width (nm) of the kit's cells one row high, in name order."""
    ly = _read(gds or tech.KIT_GDS)
    height = round(tech.ROW_HEIGHT * 1000)
    boxes = {c.name: _boundary(ly, c) for c in ly.each_cell()}
    return {n: b.width() for n, b in sorted(boxes.items()) if b.height() == height}


def _place(top, cell, x, y, w, h, mirror_x=False, mirror_y=False):
    """Instance with its placement box landing on [x, x+w] x [y, y+h] (nm)."""
    # DEF-style orientations: MX flips about the x axis, MY about the y axis
    rot = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
           (False, True): db.Trans.M90, (True, True): db.Trans.R180}[(mirror_x, mirror_y)]
    dx = x + (w if mirror_y else 0)
    dy = y + (h if mirror_x else 0)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, dx, dy)))


def de_bruijn(names: list) -> list:
    """A sequence in which every ordered pair (a, b) of names, a == b too,
    stands side by side exactly once (de Bruijn B(n, 2), opened)."""
    n, seq, a = len(names), [], [0] * 4

    def db_(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db_(t + 1, p)
            for j in range(a[t - p] + 1, n):
                a[t] = j
                db_(t + 1, t)
    db_(1, 1)
    return [names[i] for i in seq + seq[:1]]


def library_rows(names: list) -> list:
    """Rows of (cell, mirror_y): each arrangement once as R0 and once as MX."""
    right_left = [(c, False) for c in de_bruijn(names)]
    pairs = list(itertools.combinations_with_replacement(names, 2))
    right_right = [x for a, b in pairs for x in ((a, False), (b, True))]
    left_left = [x for a, b in pairs for x in ((a, True), (b, False))]
    return [r for r in (right_left, right_right, left_left) for _ in range(2)]


def cell_rows(cell: str, kit_cells=(), width_of=None) -> list:
    """The cell abutted to itself, then beside every kit cell given.
    width_of: cell name -> width (nm), for all of them."""
    rows = [[(cell, False), (cell, False), (cell, True)]] * 3
    if not kit_cells:
        return rows
    # Each kit cell as placed and flipped: placed, its left edge meets the
    # cell's right side and its right edge the next cell's left side;
    # flipped (MY), the other way round.
    cols = [(k, my) for k in kit_cells for my in (False, True)]
    w = width_of[cell]
    length = sum(width_of[k] for k, _ in cols) + w * (len(cols) + 1)
    n = max(1, round((length / (2 * tech.ROW_HEIGHT * 1000)) ** 0.5))  # about square
    kit = [[] for _ in range(n)]
    for col in sorted(cols, key=lambda c: (-width_of[c[0]], c)):       # widest first,
        min(kit, key=lambda r: sum(width_of[k] for k, _ in r)).append(col)  # to the shortest
    for r in kit:
        row = [(cell, False)]
        for col in r:
            row += [col, (cell, False)]
        rows.append(row)
    return rows


def build_array(gds_of: dict, rows: list, top_name: str, out_gds) -> str:
    """gds_of: cell -> GDS path; rows: [[(cell, mirror_y), ...], ...], bottom up.
    A row entry that is not in gds_of is a kit cell: one in each single row."""
    ly = db.Layout()
    ly.dbu = 0.001
    cells = {c: _copy_cell(ly, g, c) for c, g in gds_of.items()}
    kit = _read(tech.KIT_GDS)
    for name in sorted({c for row in rows for c, _ in row} - set(cells) | {KIT_CELL, KIT_FILL}):
        cells[name] = _copy_cell(ly, kit, name)
    inv, fill = cells[KIT_CELL], cells[KIT_FILL]
    top = ly.create_cell(top_name)
    bnd = ly.layer(*tech.LAYERS["prBoundary"])
    size = lambda c: next(s.box for s in c.shapes(bnd).each() if s.is_box())
    iw, ih = size(inv).width(), size(inv).height()
    fw = size(fill).width()
    for name in gds_of:
        if size(cells[name]).height() != 2 * ih:
            raise RuntimeError(f"{name} is {size(cells[name]).height()} nm high, not two kit rows ({ih} nm)")
    dh = 2 * ih
    widths = [sum(size(cells[c]).width() for c, _ in row) for row in rows]
    end = 2 * iw + max(widths)

    def kit_pair(x, y, j, cell, w, my=False):        # one kit cell per single row
        for k in range(2):
            _place(top, cell, x, y + k * ih, w, ih, mirror_x=(2 * j + k) % 2 == 1, mirror_y=my)

    for j, row in enumerate(rows):
        y, mx = j * dh, j % 2 == 1
        kit_pair(0, y, j, inv, iw)
        x = iw
        for name, my in row:
            w = size(cells[name]).width()
            if name in gds_of:
                _place(top, cells[name], x, y, w, dh, mirror_x=mx, mirror_y=my)
            else:
                kit_pair(x, y, j, cells[name], w, my)
            x += w
        while x < end - iw:
            kit_pair(x, y, j, fill, fw)
            x += fw
        kit_pair(x, y, j, inv, iw)
    # A full kit row under the array and one over it, so the cells' outer VSS
    # rails also meet kit rails (their cuts must coincide, not merge into bars).
    x = 0
    while x < end:
        cell, w = (inv, iw) if end - x >= iw else (fill, fw)
        _place(top, cell, x, -ih, w, ih, mirror_x=True)
        _place(top, cell, x, len(rows) * dh, w, ih, mirror_x=False)
        x += w
    out_gds = pathlib.Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return top_name


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m afpg.signoff.abutment")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--library", action="store_true", help="every library cell against every other")
    ap.add_argument("--gds", help="cell GDS (default build/<cell>/<cell>.gds)")
    ap.add_argument("--out", help="run folder (default build/<cell>/abutment, build/abutment)")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    if a.library == bool(a.cell):
        ap.error("give a cell name or --library")
    if a.library:
        names = [s.name for s in LIBRARY]
        gds_of = {c: pathlib.Path(a.build) / c / f"{c}.gds" for c in names}
        rows, name = library_rows(names), "afpg_library_array"
        out = pathlib.Path(a.out or pathlib.Path(a.build) / "abutment")
    else:
        parse_name(a.cell)
        gds_of = {a.cell: pathlib.Path(a.gds or f"{a.build}/{a.cell}/{a.cell}.gds")}
        name = f"{a.cell}_array"
        out = pathlib.Path(a.out or pathlib.Path(a.build) / a.cell / "abutment")
    for c, g in gds_of.items():         # a missing, empty or unreadable GDS, or one with
        drawn.require(read_gds(g, c), c, g)   # nothing to check: beside drawn kit cells it would pass
    if not a.library and not a.gds and (twin := twin_of(parse_name(a.cell))):
        t = twin.name
        stamp = pathlib.Path(a.build) / t / "abutment.ok"
        diff = geometry_differs(gds_of[a.cell], a.cell, pathlib.Path(a.build) / t / f"{t}.gds", t)
        if not diff and stamp.exists():
            print(f"abutment {a.cell}: the layout of {t} shape for shape; its abutment ({stamp}) "
                  f"stands for this one")
            return 0
        print(f"abutment {a.cell}: own run ({'layers differ from ' + t + ': ' + str(diff) if diff else t + ' not checked yet'})")
    if not a.library:
        width_of = kit_row_cells() | _widths(gds_of[a.cell], [a.cell])
        rows = cell_rows(a.cell, [k for k in width_of if k != a.cell], width_of)
    arr = out / f"{name}.gds"
    top = build_array(gds_of, rows, name, arr)
    r = run_drc(arr, top, out / "drc")
    detail = ", ".join(f"{k}:{v}" for k, v in r["rules"].items()) or "clean"
    n = sum(len(row) for row in rows)
    print(f"abutment {top}: {n} cells in {len(rows)} double rows, {r['count']} violations "
          f"({detail}), {r['seconds']:.0f} s -> {arr}")
    return 0 if r["count"] == 0 else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
