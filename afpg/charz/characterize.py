"""Every bench of one cell at one corner, the results as one JSON-able dict
(also saved as build/<cell>/char/<corner>/results.json). A type-1 cell whose
type-3 twin is in the library takes the twin's results (afpg.charz.twin)."""
import json
import pathlib
import time

from ..spec import parse_name
from ..topology import build
from . import arcs, bench, constraints, netlist as nl, pincap, twin as tw
from .grid import DATA_SLEWS, LOADS, SLEWS, constraint_load


def characterize(cell: str, corner: str, netlist_path, root=pathlib.Path("build")) -> dict:
    spec = parse_name(cell)
    top = build(spec)
    run_root = root / cell / "char" / corner
    twin = tw.twin_of(spec)
    if twin is not None:
        res = tw.take_results(spec, twin, corner, netlist_path, root)
        run_root.mkdir(parents=True, exist_ok=True)
        (run_root / "results.json").write_text(json.dumps(res, indent=1, sort_keys=True))
        return res
    text = bench.dut_netlist(cell, netlist_path)
    run_root.mkdir(parents=True, exist_ok=True)
    ports = nl.subckt_ports(text, cell)
    t0 = time.monotonic()
    res = {"cell": cell, "corner": corner, "slews": list(SLEWS), "loads": list(LOADS),
           "data_slews": list(DATA_SLEWS),
           "constraint_load": constraint_load(spec),
           "arcs": arcs.delay_tables(cell, top, spec, corner, text, ports, run_root),
           "pincap": pincap.pin_caps(cell, top, spec, corner, text, ports, run_root)}
    cons, clamped = constraints.search((cell, top, spec, corner, text, ports, run_root))
    res["constraints"] = cons
    res["clamped"] = [list(c) for c in clamped]
    res["runtime_s"] = round(time.monotonic() - t0, 1)
    (run_root / "results.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    return res
