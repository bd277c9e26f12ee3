"""Every bench of one cell at one corner, the results as one JSON-able dict
(also saved as build/<cell>/char/<corner>/results.json)."""
import json
import pathlib
import time

from ..spec import parse_name
from ..topology import build
from . import arcs, bench, constraints, netlist as nl, pincap
from .grid import CONSTRAINT_LOAD, LOADS, SLEWS


def characterize(cell: str, corner: str, netlist_path, root=pathlib.Path("build")) -> dict:
    spec = parse_name(cell)
    top = build(spec)
    text = bench.dut_netlist(cell, netlist_path)
    ports = nl.subckt_ports(text, cell)
    run_root = root / cell / "char" / corner
    t0 = time.monotonic()
    res = {"cell": cell, "corner": corner, "slews": list(SLEWS), "loads": list(LOADS),
           "constraint_load": CONSTRAINT_LOAD,
           "arcs": arcs.delay_tables(cell, top, spec, corner, text, ports, run_root),
           "pincap": pincap.pin_caps(cell, top, spec, corner, text, ports, run_root)}
    cons, clamped = constraints.search((cell, top, spec, corner, text, ports, run_root))
    res["constraints"] = cons
    res["clamped"] = [list(c) for c in clamped]
    res["runtime_s"] = round(time.monotonic() - t0, 1)
    (run_root / "results.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    return res
