"""Abutment check: the cell in a small placed array, then the kit DRC on it.

    python3 -m afpg.signoff.abutment <cell>   -> build/<cell>/abutment/

Three double rows (R0, MX, R0 from the bottom, as initialize_floorplan
-additional_sites builds them). In each: a kit sg13g2_inv_1 per single row on
both ends (single rows alternate R0 / MX), and between them the cell three
times: twice as placed (abutted to itself), once flipped in x (MY), so both
left/right and left/left edges meet. The kit cell is read from the kit GDS at
run time and instanced; nothing of the kit is kept in the repository. A row of
kit cells runs under and over the array, so the outer VSS rails meet kit rails.
"""
import pathlib
import klayout.db as db
from .. import tech
from ..spec import parse_name
from .drc import run_drc

KIT_CELL = "sg13g2_inv_1"
DOUBLE_ROWS = 3


def _copy_cell(ly: db.Layout, gds, name: str) -> db.Cell:
    src = db.Layout()
    src.read(str(gds))
    c = src.cell(name)
    if c is None:
        raise RuntimeError(f"no cell {name} in {gds}")
    new = ly.create_cell(name)
    new.copy_tree(c)
    return new


def _place(top, cell, x, y, w, h, mirror_x=False, mirror_y=False):
    """Instance with its placement box landing on [x, x+w] x [y, y+h] (nm)."""
    # DEF-style orientations: MX flips about the x axis, MY about the y axis
    rot = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
           (False, True): db.Trans.M90, (True, True): db.Trans.R180}[(mirror_x, mirror_y)]
    dx = x + (w if mirror_y else 0)
    dy = y + (h if mirror_x else 0)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, dx, dy)))


def build_array(cell_gds, cell: str, out_gds) -> str:
    ly = db.Layout()
    ly.dbu = 0.001
    dut = _copy_cell(ly, cell_gds, cell)
    inv = _copy_cell(ly, tech.KIT_GDS, KIT_CELL)
    top_name = f"{cell}_array"
    top = ly.create_cell(top_name)
    bnd = ly.layer(*tech.LAYERS["prBoundary"])
    box = lambda c: next(s.box for s in c.shapes(bnd).each() if s.is_box())
    dw, dh = box(dut).width(), box(dut).height()
    iw, ih = box(inv).width(), box(inv).height()
    if dh != 2 * ih:
        raise RuntimeError(f"{cell} is {dh} nm high, not two kit rows ({ih} nm)")
    for j in range(DOUBLE_ROWS):
        y = j * dh
        mx = j % 2 == 1
        x = 0
        for k in range(2):                       # kit cells on the left end
            _place(top, inv, x, y + k * ih, iw, ih, mirror_x=(2 * j + k) % 2 == 1)
        x += iw
        for my in (False, False, True):
            _place(top, dut, x, y, dw, dh, mirror_x=mx, mirror_y=my)
            x += dw
        for k in range(2):                       # and on the right end
            _place(top, inv, x, y + k * ih, iw, ih, mirror_x=(2 * j + k) % 2 == 1)
        x += iw
    # A full kit row under the array and one over it, so the cell's outer VSS
    # rails also meet kit rails (their cuts must coincide, not merge into bars).
    for k in range(x // iw):
        _place(top, inv, k * iw, -ih, iw, ih, mirror_x=True)
        _place(top, inv, k * iw, DOUBLE_ROWS * dh, iw, ih, mirror_x=False)
    out_gds = pathlib.Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return top_name


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m afpg.signoff.abutment")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="cell GDS (default build/<cell>/<cell>.gds)")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    parse_name(a.cell)
    gds = a.gds or f"{a.build}/{a.cell}/{a.cell}.gds"
    if not pathlib.Path(gds).exists():
        raise FileNotFoundError(f"{gds} not found")
    out = pathlib.Path(a.build) / a.cell / "abutment"
    arr = out / f"{a.cell}_array.gds"
    top = build_array(gds, a.cell, arr)
    r = run_drc(arr, top, out / "drc")
    detail = ", ".join(f"{k}:{v}" for k, v in r["rules"].items()) or "clean"
    print(f"abutment {a.cell}: {r['count']} violations ({detail}), {r['seconds']:.0f} s -> {arr}")
    return 0 if r["count"] == 0 else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
