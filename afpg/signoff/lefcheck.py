"""The LEF of a cell agrees with its GDS.

- SIZE equals the prBoundary (189/4) box, and ORIGIN 0 0 sits on its
  lower-left corner;
- every pin RECT on Metal1/Metal2 lies wholly on drawn metal of that layer,
  and that metal is the net (by connectivity Metal1-Via1-Metal2, named by the
  8/25 and 10/25 labels) of the pin's name;
- every pin label of the GDS has a LEF pin; a library cell's macro has a PIN
  for each port of its topology and no other;
- all Metal1 and Metal2 of the GDS lies inside the LEF's pins and
  obstructions of that layer (a router routes through whatever the LEF
  leaves open).

A macro with no PIN, or a GDS cell with nothing drawn (afpg.signoff.drawn),
is a removed input: an InputError, never a pass.

    python3 -m afpg.signoff.lefcheck <cell> [--gds PATH] [--lef PATH]
"""
import argparse
import pathlib
import re
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..inputs import InputError, need, read_gds
from ..spec import SpecError, parse_name
from ..topology import build
from . import drawn

PIN_LAYERS = {"Metal1": ("Metal1", "Metal1.text"), "Metal2": ("Metal2", "Metal2.text")}


@dataclass
class Macro:
    name: str
    size: tuple = None                           # (w, h) um
    origin: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)     # pin -> [(layer, (x1, y1, x2, y2))]
    obs: list = field(default_factory=list)      # [(layer, (x1, y1, x2, y2))]


# Every statement a cell LEF of this library (afpg.lef) or its header holds;
# any other line is one this reader cannot parse, and an error.
KEYWORDS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "UNITS", "DATABASE", "SITE", "MACRO",
            "CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "PIN", "DIRECTION", "USE", "SHAPE",
            "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "PORT", "LAYER", "RECT",
            "POLYGON", "OBS", "PROPERTY", "PROPERTYDEFINITIONS", "END"}


def parse_lef(text: str) -> dict:
    """Macros of a LEF text (only what this check needs): name -> Macro.
    A line it cannot parse, or a macro without its END (a LEF cut short),
    is an InputError."""
    macros, cur, pin, layer, in_obs, in_props = {}, None, None, None, False, False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.replace(";", " ").split()
        key = tok[0]
        if key not in KEYWORDS and not in_props:
            raise InputError(f"LEF line {n}: cannot parse {raw.strip()[:80]!r}")
        if key in ("PROPERTYDEFINITIONS", "END") and tok[-1] == "PROPERTYDEFINITIONS":
            in_props = key == "PROPERTYDEFINITIONS"
        elif in_props:
            continue
        elif key == "MACRO":
            cur = macros.setdefault(tok[1], Macro(tok[1]))
        elif cur is None:
            continue
        elif key == "END" and len(tok) > 1 and tok[1] == cur.name:
            cur, pin, layer, in_obs = None, None, None, False
        elif key == "SIZE":
            cur.size = (float(tok[1]), float(tok[3]))
        elif key == "ORIGIN":
            cur.origin = (float(tok[1]), float(tok[2]))
        elif key == "PIN":
            pin, in_obs = tok[1], False
            cur.pins.setdefault(pin, [])
        elif key == "END" and pin and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif key == "OBS":
            in_obs, pin = True, None
        elif key == "LAYER" and len(tok) == 2:
            layer = tok[1]
        elif key == "RECT" and (pin or in_obs):
            nums = [float(t) for t in tok[1:] if re.fullmatch(r"-?[\d.]+(e-?\d+)?", t)]
            if len(nums) != 4:
                raise InputError(f"LEF line {n}: {cur.name}: RECT without four numbers: {raw.strip()!r}")
            (cur.obs if in_obs else cur.pins[pin]).append((layer, tuple(nums)))
        elif key == "POLYGON" and (pin or in_obs):
            raise ValueError(f"{cur.name}: POLYGON shapes are not checked; use RECT")
    if cur is not None:
        raise InputError(f"LEF: MACRO {cur.name} has no END {cur.name} (cut short)")
    return macros


def read_lef(path) -> dict:
    """parse_lef of a file, its errors naming the file."""
    path = need(path)
    try:
        return parse_lef(path.read_text(errors="replace"))
    except InputError as e:
        raise InputError(f"{path}: {e}") from None


def _box(r, dbu) -> kdb.Box:
    return kdb.Box(*(round(v / dbu) for v in r))


def _labels(ly, cell, name) -> list:
    li = ly.find_layer(*tech.LAYERS[name])
    if li is None:
        return []
    it = cell.begin_shapes_rec(li)
    out = []
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            out.append((t.string, kdb.Point(t.x, t.y)))
        it.next()
    return out


def _connectivity(ly, cell):
    """Metal1-Via1-Metal2 nets of the cell, named by their labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {}
    for name in ("Metal1", "Via1", "Metal2"):
        li = ly.find_layer(*tech.LAYERS[name])
        lay[name] = l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
        l2n.connect(lay[name])
    for name in ("Metal1", "Metal2"):
        li = ly.find_layer(*tech.LAYERS[name + ".text"])
        if li is not None:
            t = l2n.make_text_layer(li, name + ".text")
            l2n.connect(lay[name], t)
    l2n.connect(lay["Metal1"], lay["Via1"])
    l2n.connect(lay["Via1"], lay["Metal2"])
    l2n.extract_netlist()
    return l2n, lay


def port_problems(cell: str, m: Macro) -> list:
    """A library cell's ports without a PIN and PINs that are no port."""
    try:
        ports = build(parse_name(cell)).ports
    except SpecError:
        return []                                    # no library cell: no port list
    return ([f"port {p} of the cell has no PIN" for p in ports if p not in m.pins]
            + [f"PIN {p} is no port of the cell" for p in m.pins if p not in ports])


def check(gds: pathlib.Path, lef: pathlib.Path, cell: str) -> list:
    """Problems found (empty list = the LEF agrees with the GDS)."""
    macros = read_lef(lef)
    if cell not in macros:
        return [f"LEF {lef} has no MACRO {cell}"]
    m = macros[cell]
    if not m.pins:
        raise InputError(f"{lef}: MACRO {cell} has no PIN: an abstract without pins describes no cell")
    ly = read_gds(gds)
    top = ly.cell(cell)
    if top is None:
        return [f"GDS {gds} has no cell {cell}"]
    drawn.require(ly, cell, gds)
    dbu = ly.dbu
    bad = []
    pr = drawn.region(ly, top, "prBoundary").bbox()
    if pr.empty():
        return ["GDS has no prBoundary (189/4)"]
    pr_um = pr.to_dtype(dbu)
    if m.size is None:
        bad.append("LEF has no SIZE")
    elif (abs(m.size[0] - pr_um.width()) > dbu / 2 or abs(m.size[1] - pr_um.height()) > dbu / 2):
        bad.append(f"SIZE {m.size[0]} BY {m.size[1]} != prBoundary {pr_um.width():.3f} x {pr_um.height():.3f}")
    if m.origin != (0.0, 0.0):
        bad.append(f"ORIGIN {m.origin} is not 0 0")
    shift = kdb.Vector(pr.p1.x, pr.p1.y)             # LEF (0,0) = prBoundary lower-left
    l2n, lay = _connectivity(ly, top)
    metal = {k: drawn.region(ly, top, k) for k in PIN_LAYERS}
    for pin, rects in m.pins.items():
        if not any(layer in PIN_LAYERS for layer, _ in rects):
            bad.append(f"pin {pin}: no RECT on {'/'.join(PIN_LAYERS)}")
        for layer, r in rects:
            if layer not in PIN_LAYERS:
                continue                             # via cuts of a port: metal carries the pin
            box = _box(r, dbu).moved(shift)
            uncovered = kdb.Region(box) - metal[layer]
            if not uncovered.is_empty():
                bad.append(f"pin {pin}: RECT {r} on {layer} not covered by metal "
                           f"({uncovered.area() * dbu * dbu:.4f} um2 off)")
                continue
            net = l2n.probe_net(lay[layer], box.center())
            if net is None or net.name != pin:
                bad.append(f"pin {pin}: RECT {r} sits on net {net.name if net else None!r}")
    for layer in PIN_LAYERS:
        covered = kdb.Region([_box(r, dbu).moved(shift) for lay_, r in m.obs + [x for rs in m.pins.values() for x in rs]
                          if lay_ == layer])
        outside = (metal[layer] - covered).merged()
        if not outside.is_empty():
            where = ", ".join(str(p.bbox().to_dtype(dbu)) for p in list(outside.each())[:3])
            bad.append(f"{layer} outside the LEF's pins and obstructions: {outside.count()} piece(s), "
                       f"{outside.area() * dbu * dbu:.4f} um2, at {where}")
    bad += port_problems(cell, m)
    for text_layer in ("Metal1.text", "Metal2.text"):
        for name, _ in _labels(ly, top, text_layer):
            if name not in m.pins:
                bad.append(f"GDS label {name} ({text_layer}) has no LEF pin")
    return bad


def extract_macro(lef_text: str, name: str) -> str:
    """The MACRO name ... END name block of a LEF text, exactly as written."""
    mt = re.search(rf"(?ms)^MACRO {re.escape(name)}\s*$.*?^END {re.escape(name)}\s*$", lef_text)
    if not mt:
        raise ValueError(f"no MACRO {name}")
    return mt.group(0)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="LEF pins and size against the GDS")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="default build/<cell>/<cell>.gds")
    ap.add_argument("--lef", help="default build/<cell>/<cell>.lef")
    a = ap.parse_args(argv)
    base = pathlib.Path("build") / a.cell
    gds = pathlib.Path(a.gds or base / f"{a.cell}.gds")
    lef = pathlib.Path(a.lef or base / f"{a.cell}.lef")
    for p in (gds, lef):
        need(p)
    bad = check(gds, lef, a.cell)
    for b in bad:
        print(f"[lefcheck] {b}")
    print(f"[lefcheck] {a.cell}: {'PASS' if not bad else f'FAIL ({len(bad)} problems)'}")
    return 0 if not bad else 1


if __name__ == "__main__":
    from ..cli import run
    run(main)
