"""What a layout holds before a gate judges it.

A gate that finds nothing to check has checked nothing: its count of zero
says nothing about the cell. A top cell with no shape on any of the kit's
drawing layers (the `*.drawing` purposes of the kit's sg13g2.lyp, less the
placement boundary and the TEXT layer) is a removed input; so is a library
cell holding fewer transistor gates (GatPoly over Activ, merged) than its
topology has devices. Either is an InputError naming what is missing,
raised before any deck runs. A top cell that is no library cell (a block,
an abutment array) is held to the first term only.
"""
import functools
import re
import xml.etree.ElementTree as ET

import klayout.db as kdb

from .. import tech
from ..inputs import InputError, need
from ..spec import SpecError, parse_name
from ..topology import build

NOT_DRAWN = ("prBoundary", "TEXT")       # a placement box or a note is no drawn shape


@functools.lru_cache(maxsize=1)
def drawing_layers() -> dict:
    """(layer, datatype) -> name of each drawing layer of the kit's layer file."""
    lyp = need(tech.KLAYOUT_LYP, "the kit's layer properties")
    out = {}
    for p in ET.parse(lyp).getroot().iter("properties"):
        name, src = p.findtext("name") or "", p.findtext("source") or ""
        m = re.match(r"(\d+)/(\d+)", src)
        if m and name.endswith(".drawing") and name.split(".")[0] not in NOT_DRAWN:
            out[(int(m.group(1)), int(m.group(2)))] = name[:-len(".drawing")]
    if not out:
        raise InputError(f"{lyp}: no drawing layer in the kit's layer properties")
    return out


def drawn_layers(ly: kdb.Layout, cell: kdb.Cell) -> list:
    """Names of the kit drawing layers on which `cell`, flattened, holds a
    polygon, box or path (a text is no drawn shape)."""
    kinds = kdb.Shapes.SPolygons | kdb.Shapes.SBoxes | kdb.Shapes.SPaths
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = drawing_layers().get((info.layer, info.datatype))
        if name is None:
            continue
        it = cell.begin_shapes_rec(li)
        it.shape_flags = kinds
        if not it.at_end():
            out.append(name)
    return sorted(out)


def region(ly: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    """`cell`, flattened, on the layer tech.LAYERS names (empty if the layout has none)."""
    li = ly.find_layer(*tech.LAYERS[name])
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def gate_count(ly: kdb.Layout, cell: kdb.Cell) -> int:
    """Transistor gates of `cell`: merged GatPoly over Activ polygons."""
    return (region(ly, cell, "GatPoly") & region(ly, cell, "Activ")).merged().count()


def require(ly: kdb.Layout, top: str, where) -> list:
    """The drawn layers of cell `top` of `ly` (read from `where`); an
    InputError when there is nothing to check."""
    cell = ly.cell(top)
    if cell is None:
        raise InputError(f"{where}: no cell {top}")
    layers = drawn_layers(ly, cell)
    if not layers:
        raise InputError(f"{where}: cell {top} has nothing drawn on the kit's drawing layers "
                         f"(at most its placement boundary or labels): nothing to check")
    try:
        devices = build(parse_name(top)).devices
    except SpecError:
        return layers                              # no library cell: no device count to hold it to
    n = gate_count(ly, cell)
    if n < len(devices):
        raise InputError(f"{where}: cell {top} holds {n} transistor gate(s) (GatPoly over Activ), "
                         f"its topology {len(devices)} devices: a removed or partial layout")
    return layers
