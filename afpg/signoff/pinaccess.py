"""Pin access: every signal pin of a LEF macro offers at least MIN_POSITIONS
on-grid Via1 positions in each placement orientation.

A position is a crossing of a Metal2 track (vertical, x = 0.48 k) and a Metal1
track (horizontal, y = 0.42 k), the kit tech LEF pitches with offset 0, where
a Via1 cut (0.19 square) lies inside the pin's Metal1 with the kit enclosures:
0.01 all round (V1.c) and 0.05 on two opposite sides (V1.c1). Cells sit on
site x (multiples of 0.48) and double rows (multiples of 7.56 = 18 x 0.42), so
the tracks keep their place in cell coordinates and a cell whose width and
height are whole pitches has the same count in every orientation. Each
orientation is checked all the same: in a cell whose width or height leaves
the grid, a mirrored pin meets other tracks.

    python3 -m afpg.signoff.pinaccess <cell> [--lef PATH]
prints each signal pin's count in every orientation and the fewest of each.
"""
import argparse
import pathlib

from .. import tech
from ..inputs import InputError, need
from .lefcheck import parse_lef

MIN_POSITIONS = 2
VIA_HALF = 95                 # nm, half of V1.a 0.19
ENCLOSURES = ((50, 10), (10, 50))   # (x, y) Metal1 enclosure: end caps left/right or top/bottom
ORIENTATIONS = ("R0", "MX", "MY", "R180")
SUPPLY = {"VDD", "VSS"}


def _nm(v: float) -> int:
    return int(round(v * 1000))


def _orient(r, w, h, o):
    x1, y1, x2, y2 = r
    if o in ("MY", "R180"):
        x1, x2 = w - x2, w - x1
    if o in ("MX", "R180"):
        y1, y2 = h - y2, h - y1
    return x1, y1, x2, y2


def _covered(box, rects) -> bool:
    """box inside the union of rects (all in nm)."""
    import klayout.db as kdb
    need = kdb.Region(kdb.Box(*box))
    have = kdb.Region([kdb.Box(*r) for r in rects])
    return (need - have).is_empty()


def positions(rects, w, h, orientation) -> list:
    """On-grid Via1 centres (nm) that the Metal1 rects of one pin hold."""
    mx, my = _nm(tech.M2_PITCH_X), _nm(tech.M1_PITCH_Y)
    rs = [_orient(r, w, h, orientation) for r in rects]
    out = []
    for x in range(0, w + 1, mx):
        for y in range(0, h + 1, my):
            for ex, ey in ENCLOSURES:
                hx, hy = VIA_HALF + ex, VIA_HALF + ey
                if _covered((x - hx, y - hy, x + hx, y + hy), rs):
                    out.append((x, y))
                    break
    return out


def counts(lef_text: str, cell: str) -> dict:
    """signal pin -> orientation -> number of on-grid Via1 positions."""
    macros = parse_lef(lef_text)
    if cell not in macros:
        raise ValueError(f"no MACRO {cell} in the LEF")
    m = macros[cell]
    if m.size is None:
        raise InputError(f"MACRO {cell} has no SIZE")
    w, h = _nm(m.size[0]), _nm(m.size[1])
    out = {}
    for pin, shapes in sorted(m.pins.items()):
        if pin not in SUPPLY:
            rects = [tuple(_nm(v) for v in r) for layer, r in shapes if layer == "Metal1"]
            out[pin] = {o: len(positions(rects, w, h, o)) for o in ORIENTATIONS}
    return out


def signal_pins(cell: str) -> list:
    """The signal pins the cell's topology says its LEF holds."""
    from ..spec import parse_name
    from ..topology import build
    return [p for p in build(parse_name(cell)).ports if p not in SUPPLY]


def fewest(found: dict) -> dict:
    """signal pin -> the fewest positions over its orientations (the one judged)."""
    return {pin: min(per.values()) for pin, per in found.items()}


def check(lef_text: str, cell: str, pins: list) -> list:
    """Problems (empty when each of `pins` is in the macro and every signal
    pin has enough positions in every orientation)."""
    try:
        found = counts(lef_text, cell)
    except ValueError as e:
        return [str(e)]
    missing = [p for p in pins if p not in found]
    return [f"{cell}/{pin}: no PIN in the LEF" for pin in missing] + [
        f"{cell}/{pin} {o}: {n} on-grid Via1 position(s), need {MIN_POSITIONS}"
        for pin, per in found.items() for o, n in per.items() if n < MIN_POSITIONS]


def main(argv=None):
    from ..spec import parse_name
    ap = argparse.ArgumentParser(prog="python3 -m afpg.signoff.pinaccess")
    ap.add_argument("cell")
    ap.add_argument("--lef", help="LEF to check (default build/<cell>/<cell>.lef)")
    a = ap.parse_args(argv)
    parse_name(a.cell)
    lef = need(a.lef or f"build/{a.cell}/{a.cell}.lef")
    text = lef.read_text(errors="replace")
    try:
        problems = check(text, a.cell, signal_pins(a.cell))
    except InputError as e:
        raise InputError(f"{lef}: {e}") from None
    for p in problems:
        print(f"[pinaccess] MISS {p}")
    try:
        found = counts(text, a.cell)
    except ValueError:
        found = {}                    # no macro: its MISS is printed above
    for pin, per in found.items():
        print(f"[pinaccess] {a.cell}/{pin}: " + ", ".join(f"{o} {n}" for o, n in per.items()))
    print(f"[pinaccess] {a.cell}: fewest positions over the orientations {fewest(found)}")
    print(f"[pinaccess] {a.cell}: {'PASS' if not problems else 'FAIL'}")
    return 1 if problems else 0


if __name__ == "__main__":
    from ..cli import run
    run(main)
