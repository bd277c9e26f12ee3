"""Behavioural Verilog model of a four-phase gate, with a specify block whose
figures are read from the cell's Liberty view (never retyped).

    python3 -m afpg.verilog <cell> [--lib PATH]

Writes build/<cell>/<cell>.v and the release lib/verilog/afpg_stdcell.v (every
library cell whose build view exists). Figures: each typ-corner table at its
index len//2 in both directions: the middle slew and load of the 3x3 delay
tables; for the 2x3 constraint tables the larger data slew (the larger, safer
figure) and the middle clock slew. Negative constraint limits are written as 0
(Verilog timing checks take none).
"""
import argparse
import pathlib

from .charz import libread
from .liberty import cell_lib_path
from .spec import LIBRARY, parse_name
from .topology import CLOCKS, build

CORNER = "typ_1p20V_25C"


def _mid(timing, kind) -> float:
    t = libread.table(timing.one(kind))["values"]
    return t[len(t) // 2][len(t[0]) // 2]


def figures(lib: libread.Group, cell: str) -> dict:
    """{'rise','fall'} clock-to-X delays and per input {(type, constraint): v}."""
    c = lib.one("cell", cell)
    top = build(parse_name(cell))
    out = {"inputs": {}}
    for t in c.one("pin", top.output).find("timing"):
        tt = t.attr("timing_type")
        if tt == "rising_edge":
            out["fall"] = _mid(t, "cell_fall")
        elif tt == "falling_edge":
            out["rise"] = _mid(t, "cell_rise")
    for a in top.inputs:
        fig = {}
        for t in c.one("pin", a).find("timing"):
            for cons in ("rise_constraint", "fall_constraint"):
                if t.find(cons):
                    fig[(t.attr("timing_type"), cons)] = (t.attr("related_pin"), _mid(t, cons))
        out["inputs"][a] = fig
    if "rise" not in out or "fall" not in out:
        raise ValueError(f"{cell}: Liberty lacks the clock-to-{top.output} arcs")
    return out


def _t(v: float) -> str:
    return f"{max(v, 0.0):.3f}"


def model_text(cell: str, lib: libread.Group) -> str:
    spec = parse_name(cell)
    top = build(spec)
    ck = CLOCKS[spec.gate_type]
    fig = figures(lib, cell)
    pre, hold = ck["pre_n"], ck["hold"]
    L = [f"// {cell}: four-phase dynamic NAND{spec.depth} ({spec.version}, type {spec.gate_type}), behavioural model.",
         f"// Written by afpg.verilog; delays from {lib.args[0]} (middle slew and load).",
         "`timescale 1ns/1ps", "`celldefine",
         f"module {cell} ({', '.join(top.inputs + top.clocks + (top.output,))});",
         f"  input {', '.join(top.inputs + top.clocks)};", f"  output {top.output};",
         "  reg state;",
         f"  // precharge: {top.output} goes high when {pre} falls",
         f"  always @(negedge {pre}) state <= 1'b1;",
         f"  // evaluation: at the end of precharge, the hold switch ({hold}) on",
         f"  always @(posedge {pre}) if ({hold}) state <= ~({' & '.join(top.inputs)});",
         f"  buf ({top.output}, state);", "  specify",
         f"    ({pre} => {top.output}) = ({fig['rise']:.3f}, {fig['fall']:.3f});"]
    edge = {"rising": "posedge", "falling": "negedge"}
    for a in top.inputs:
        for (ttype, cons), (rel, v) in sorted(fig["inputs"][a].items()):
            kind, ed = ttype.split("_")
            d = "posedge" if cons == "rise_constraint" else "negedge"
            lim = (_t(v), "0.000") if kind == "setup" else ("0.000", _t(v))
            L.append(f"    $setuphold ({edge[ed]} {rel}, {d} {a}, {lim[0]}, {lim[1]});")
    L += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(L) + "\n"


def model_path(cell: str, root=pathlib.Path("build")) -> pathlib.Path:
    return root / cell / f"{cell}.v"


def write_release(out: pathlib.Path, root=pathlib.Path("build")) -> pathlib.Path:
    parts = [model_path(s.name, root).read_text() for s in LIBRARY
             if model_path(s.name, root).exists()]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("// afpg_stdcell: behavioural models of the AFPG four-phase gates.\n\n"
                       + "\n".join(parts))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="afpg.verilog")
    ap.add_argument("cell")
    ap.add_argument("--lib", help=f"Liberty to read (default: the cell's {CORNER} view)")
    a = ap.parse_args(argv)
    parse_name(a.cell)
    lib_path = pathlib.Path(a.lib) if a.lib else cell_lib_path(a.cell, CORNER)
    if not lib_path.exists():
        raise SystemExit(f"error: {lib_path} not found (run python3 -m afpg.liberty {a.cell})")
    out = model_path(a.cell)
    out.write_text(model_text(a.cell, libread.read(lib_path)))
    print(f"[verilog] {a.cell}: {out}")
    return 0


if __name__ == "__main__":
    from .cli import run
    run(main)
