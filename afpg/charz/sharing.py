"""The paper's Fig. 8 effect on extracted cells: a type-3 gate fed by three
type-1 gates of its own family evaluates X high with A3 low (A1 = A2 = 1, so
the foot or the discharge device empties every tree node below A3); in the
next T1 the driver of A3 precharges, A3 rises while X is held. The
conventional gate's X hangs on the tree and shares its charge with those
nodes; the HS-PDCMOS gate's X sits behind its hold switch.

    python3 -m afpg.charz.sharing --corner typ_1p20V_25C [--build DIR] [--out FILE]

Writes build/sharing/<corner>.json (or FILE; the runs beside it, in
<corner>/<family>/): per family the held X (V) at the end of the hold window
(T2 of the next cycle) and its lowest value in that window. Loads: X drives a
kit inv_1 and a 2 fF wire, as in the functional bench. The four extracted
netlists (under DIR, default build) are checked before any run; `read` gives
a JSON back only whole (every family, every figure a number).
"""
import argparse
import json
import math
import pathlib

from .. import tech
from ..inputs import InputError, read_json
from ..spec import CellSpec
from ..topology import build
from . import bench, netlist as nl
from .functional import WIRE_CAP, instance
from .grid import phases
from .stimulus import clock_events, pwl

FAMILIES = {"c4": "conventional four-phase", "v2": "HS-PDCMOS second version"}
OUT = pathlib.Path("build/sharing")
FIGURES = ("x_after_eval", "x_held", "x_min", "vdd")


def pair(version: str):
    """(driver type-1 spec, victim type-3 spec) of a family, NAND3."""
    return CellSpec("nand", 3, 1, version), CellSpec("nand", 3, 3, version)


def netlist(spec, root) -> pathlib.Path:
    p = nl.extracted_path(spec.name, pathlib.Path(root))
    if not p.exists():
        raise FileNotFoundError(f"missing input {p} (extract {spec.name} first)")
    return p


def deck(version: str, corner: str, root=pathlib.Path("build")) -> bench.Deck:
    drv, vic = pair(version)
    fp = phases(vic)
    vdd = tech.CORNERS[corner][1]
    texts, body = [], []
    for s in (drv, vic):
        texts.append(bench.dut_netlist(s.name, netlist(s, root)))
    for s in (drv, vic):   # both gate types' clocks; shared pins share a source
        for pin, (init, ev) in clock_events(fp, s, 3).items():
            line = f"V{pin} {pin} 0 {pwl(init, ev, vdd, fp.slew)}"
            if line not in body:
                body.append(line)
    dtop, vtop = build(drv), build(vic)
    dports = nl.subckt_ports(texts[0], drv.name)
    vports = nl.subckt_ports(texts[1], vic.name)
    # d3 has all inputs 1 (X low after T2, precharged in T1); d1, d2 have A1 = 0 (X high)
    for k, a in enumerate(vtop.inputs, start=1):
        ins = {b: "VDD" for b in dtop.inputs} | ({} if k == 3 else {"A1": "VSS"})
        body.append(instance(dtop, dports, f"XD{k}", ins | {"X": f"a{k}"}))
    body.append(instance(vtop, vports, "XV", {f"A{k}": f"a{k}" for k in (1, 2, 3)} | {"X": "xv"}))
    body += ["XLOAD yv xv VDD VSS sg13g2_inv_1", f"CW xv 0 {WIRE_CAP:g}"]
    return bench.Deck(f"Fig. 8 vector, {FAMILIES[version]} {corner}", corner,
                      "".join(texts), body, tstop=3 * fp.period, kit_cells=True,
                      save=["xv", "a3"])


def held(version: str, corner: str, root=pathlib.Path("build"), runs=OUT) -> dict:
    """X at the end of the hold window after the evaluation with A3 low
    (evaluation in T4 of cycle 1, hold in T1 + T2 of cycle 2)."""
    d = deck(version, corner, root)
    fp = phases(pair(version)[1])
    w = bench.run(d, pathlib.Path(runs) / corner / version)
    t_eval_end, t_hold_end = fp.end(1, 4), fp.end(2, 2)
    return {"x_after_eval": round(bench.value_at(w, "xv", t_eval_end), 3),
            "x_held": round(bench.value_at(w, "xv", t_hold_end), 3),
            "x_min": round(bench.extreme(w, "xv", t_eval_end, t_hold_end), 3),
            "vdd": tech.CORNERS[corner][1]}


def read(path, corner: str) -> dict:
    """The JSON sharing wrote for `corner`; InputError naming the file and
    the family or figure it lacks."""
    res = read_json(path, "run python3 -m afpg.charz.sharing")
    for v in FAMILIES:
        fig = res.get(v)
        if not isinstance(fig, dict):
            raise InputError(f"{path}: no family {v} ({FAMILIES[v]})")
        for k in FIGURES:
            x = fig.get(k)
            if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x):
                raise InputError(f"{path}: family {v} has no number {k}")
        if fig["vdd"] != tech.CORNERS[corner][1]:
            raise InputError(f"{path}: family {v} was run at {fig['vdd']} V, not at {corner}")
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m afpg.charz.sharing")
    ap.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(tech.CORNERS))
    ap.add_argument("--build", default="build", help="where the extracted netlists are")
    ap.add_argument("--out", help="JSON to write (default build/sharing/<corner>.json)")
    a = ap.parse_args(argv)
    for v in FAMILIES:           # every input before any run
        for spec in pair(v):
            nl.read(netlist(spec, a.build), spec.name)
    out = pathlib.Path(a.out) if a.out else OUT / f"{a.corner}.json"
    res = {v: held(v, a.corner, pathlib.Path(a.build), out.parent) for v in FAMILIES}
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    read(tmp, a.corner)
    tmp.replace(out)
    for v, r in res.items():
        print(f"[sharing] {a.corner} {FAMILIES[v]}: X after evaluation {r['x_after_eval']:.3f} V, "
              f"held {r['x_held']:.3f} V (lowest {r['x_min']:.3f} V)")
    return 0


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
