"""Routed DEF -> merged GDS with KLayout's LEF/DEF reader, and the LVS-only copy.

The reader takes the layer mapping from the kit's sg13g2.map (pins on <layer>/2,
labels on <layer>/25) and fills every placed macro from the real cell layouts
(kit stdcell GDS, our cell GDS) given as macro layouts, so no LEF abstract is
left in the result; any cell left empty is reported as an error."""
import pathlib

import klayout.db as db

from .. import tech

MAP_FILE = tech.TECH / "klayout" / "tech" / "sg13g2.map"


def merge(def_path: pathlib.Path, lefs: list, gds_files: list, top: str,
          out: pathlib.Path) -> list:
    """Write the merged GDS; return the names of placed cells that stayed empty."""
    cfg = db.LEFDEFReaderConfiguration()
    cfg.map_file = str(MAP_FILE)
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.paths_relative_to_cwd = True
    macros = []
    for g in gds_files:
        lay = db.Layout()
        lay.read(str(g))
        macros.append(lay)
    cfg.macro_layouts = macros
    cfg.macro_resolution_mode = 2          # the FOREIGN (GDS) cell, never LEF geometry
    opt = db.LoadLayoutOptions()
    opt.lefdef_config = cfg
    layout = db.Layout()
    layout.read(str(def_path), opt)
    tc = layout.top_cell()
    if tc.name != top:
        raise RuntimeError(f"DEF top cell is {tc.name}, expected {top}")
    empty = sorted({layout.cell(ci).name for ci in tc.each_child_cell()
                    if layout.cell(ci).is_empty()})
    layout.write(str(out))
    return empty


def lvs_copy(gds: pathlib.Path, top: str, out: pathlib.Path) -> None:
    """Copy with every text below the top cell removed: the kit deck extracts
    flat, and a sub-cell's pin labels would rename the top nets (kit-notes)."""
    layout = db.Layout()
    layout.read(str(gds))
    tc = layout.cell(top)
    for ci in tc.called_cells():
        cell = layout.cell(ci)
        for li in layout.layer_indexes():
            shapes = cell.shapes(li)
            texts = [s for s in shapes.each(db.Shapes.STexts)]
            for s in texts:
                shapes.erase(s)
    layout.write(str(out))
