"""A type-1 cell is its type-3 twin with the clock pins renamed role for role
(afpg.charz.twin). Where that is shown for every view that the kit DRC, the
LVS stage and the LEF check read (the GDS shape for shape and label for
label, the CDL and the LEF macro token for token, the extracted LVS netlist
element for element), the damages, located by pin name and role, are the
same damages, and the type-1 cell takes the twin's verdicts of those gates
under its own names. Its extracted simulations and arc re-simulation still
run on its own netlists."""
import json
import pathlib
import re

import klayout.db as kdb

from afpg.charz import twin as char_twin
from afpg.inputs import InputError, need
from afpg.signoff.abutment import geometry_differs
from afpg.signoff.lefcheck import extract_macro
from afpg.spec import parse_name

SHARED = ("drc", "lvs:ports", "lvs:klayout", "lvs:netgen", "lefcheck")
ROWS = "rows.json"               # build/<cell>/damage/rows.json: the rows of a full run


def renaming(cell: str, twin: str) -> dict:
    """Name in the twin's views -> name in this cell's."""
    ren = char_twin.pin_map(parse_name(twin), parse_name(cell))
    ren[twin] = cell
    return ren


def rename(text: str, ren: dict) -> str:
    """Every whole name of `ren` replaced at once (PH12 <-> PH34 swap too);
    a name may be followed by '_' (afpg_..._1_ports)."""
    pat = r"(?<![A-Za-z0-9_])(" + "|".join(map(re.escape, sorted(ren, key=len, reverse=True))) + r")(?![A-Za-z0-9])"
    return re.sub(pat, lambda m: ren[m.group(1)], text)


def labels(gds: pathlib.Path, cell: str) -> list:
    ly = kdb.Layout()
    ly.read(str(gds))
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = ly.cell(cell).begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                out.append((info.layer, info.datatype, t.string, t.x, t.y))
            it.next()
    return sorted(out)


def differences(cell: str, twin: str, root=pathlib.Path("build")) -> list:
    """What keeps `cell` from being `twin` renamed (empty: shown equal)."""
    a, b = root / cell, root / twin
    ren = renaming(cell, twin)
    out = [f"layers {d} differ" for d in geometry_differs(a / f"{cell}.gds", cell, b / f"{twin}.gds", twin)]
    if labels(a / f"{cell}.gds", cell) != sorted((l, d, ren.get(s, s), x, y) for l, d, s, x, y in
                                                 labels(b / f"{twin}.gds", twin)):
        out.append("labels differ")
    if (a / f"{cell}.cdl").read_text() != rename((b / f"{twin}.cdl").read_text(), ren):
        out.append("CDL differs")
    if extract_macro((a / f"{cell}.lef").read_text(), cell) != \
            rename(extract_macro((b / f"{twin}.lef").read_text(), twin), ren):
        out.append("LEF macro differs")
    try:
        char_twin.check_same_circuit(parse_name(cell), a / "ext" / f"{cell}.lvs.spice",
                                     parse_name(twin), b / "ext" / f"{twin}.lvs.spice")
    except char_twin.TwinMismatch as e:
        out.append(f"extraction: {e}")
    return out


def taken_rows(cell: str, root=pathlib.Path("build")) -> tuple:
    """((case, gate) -> the twin's report row under this cell's names, with
    the twin named in its reason), and a line saying why or why not."""
    twin = char_twin.twin_of(parse_name(cell))
    if twin is None:
        return {}, "none taken (a type-3 cell, or no type-3 twin in the library)"
    rows = root / twin.name / "damage" / ROWS
    if not rows.exists():
        return {}, f"{twin.name} has no full damage run ({rows})"
    try:
        taken = [tuple(r) for r in json.loads(need(rows).read_text())]
        if not taken or any(len(r) != 6 for r in taken):
            raise ValueError("not a list of (case, gate, expected, got, met, reason) rows")
    except ValueError as e:                 # JSONDecodeError too
        raise InputError(f"{rows}: {e}") from None
    diff = differences(cell, twin.name, root)
    if diff:
        return {}, f"not {twin.name} renamed: " + "; ".join(diff)
    ren = renaming(cell, twin.name)
    out = {}
    for case, gate, want, got, met, why in taken:
        if gate in SHARED:
            out[(case, gate)] = (case, gate, want, got, met, rename(why, ren) + f" [{twin.name}]")
    return out, f"{twin.name} renamed, shown for GDS, labels, CDL, LEF and extraction: its {', '.join(SHARED)} verdicts"
