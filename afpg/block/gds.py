"""The LVS-only copy of the flow's GDS: every text below the top cell removed.
The kit deck extracts flat, so a sub-cell's pin labels merge into the top
cell's net names and strict port checking fails (the kit notes "IHP SG13G2 on
these machines: what was seen to work, and the traps", section "OpenROAD /
flow"); the devices and every shape stay as the flow wrote them."""
import pathlib

import klayout.db as db

from ..inputs import read_gds


def lvs_copy(gds: pathlib.Path, top: str, out: pathlib.Path) -> pathlib.Path:
    layout = read_gds(gds, top)
    tc = layout.cell(top)
    for ci in tc.called_cells():
        cell = layout.cell(ci)
        for li in layout.layer_indexes():
            shapes = cell.shapes(li)
            for s in [s for s in shapes.each(db.Shapes.STexts)]:
                shapes.erase(s)
    layout.write(str(out))
    return out
