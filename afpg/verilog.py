"""Behavioural Verilog model of a four-phase gate, with a specify block whose
figures are read from the cell's Liberty view (never retyped).

    python3 -m afpg.verilog <cell> [--lib PATH]

Writes build/<cell>/<cell>.v; afpg.release gathers every library cell's
model into lib/verilog/afpg_stdcell.v (a cell without one fails it).
Figures: each typ-corner table at its index len//2 in both directions: the
middle slew and load of the 3x3 delay
tables; for the 2x3 constraint tables the larger data slew (the larger, safer
figure) and the middle clock slew. Negative constraint limits are written as 0
(Verilog timing checks take none).

The conventional gate's model also acts on its windows (simulators ignore
$setuphold, and its X is lost in silicon, not merely late): an input that
changes inside a window its Liberty states makes X unknown, above all an
input rising while X is held high (charge sharing, docs/topology.md).
"""
import argparse
import pathlib

from .charz import libread
from .inputs import InputError, need
from .liberty import cell_lib_path
from .spec import LIBRARY, parse_name
from .charz.stimulus import eval_clock
from .topology import build, clocks

CORNER = "typ_1p20V_25C"


def _middle(tab: dict) -> float:
    """The entry at the middle index of each axis (row len//2, column len//2)."""
    t = tab["values"]
    return t[len(t) // 2][len(t[0]) // 2]


def _mid(timing, kind, lib) -> float:
    return _middle(libread.table(timing.one(kind), lib))    # shaped by its template


def figures(lib: libread.Group, cell: str) -> dict:
    """{'rise','fall'} clock-to-X delays, per input {(type, constraint):
    (related pin, middle value)} and, in 'windows', the same keys with the
    largest value of the table (the safe bound a behavioural window takes)."""
    c = lib.one("cell", cell)
    top = build(parse_name(cell))
    out = {"inputs": {}, "windows": {}}
    for t in c.one("pin", top.output).find("timing"):
        tt = t.attr("timing_type")
        if tt == "rising_edge":
            out["fall"] = _mid(t, "cell_fall", lib)
        elif tt == "falling_edge":
            out["rise"] = _mid(t, "cell_rise", lib)
    for a in top.inputs:
        tabs = libread.constraint_tables(c, a, lib)
        out["inputs"][a] = {k: (rel, _middle(tab)) for k, (rel, tab) in tabs.items()}
        out["windows"][a] = {k: libread.table_max(tab) for k, (_, tab) in tabs.items()}
    if "rise" not in out or "fall" not in out:
        raise ValueError(f"{cell}: Liberty lacks the clock-to-{top.output} arcs")
    return out


def _t(v: float) -> str:
    return f"{max(v, 0.0):.3f}"


def _hs_body(top, ck, fn) -> list:
    pre, hold = ck["pre_n"], ck["hold"]
    return [f"  // precharge: {top.output} goes high when {pre} falls",
            f"  always @(negedge {pre}) state <= 1'b1;",
            f"  // evaluation: at the end of precharge, the hold switch ({hold}) on",
            f"  always @(posedge {pre}) if ({hold}) state <= ~({fn});"]


def _conventional_body(top, ck, fn, fig) -> list:
    """Evaluation on the foot's clock; an input change inside a window its
    Liberty states (the largest figure of the table, when positive) makes X
    unknown."""
    pre, ev = ck["pre_n"], ck["eval"]
    win = lambda a, ttype, cons: max(fig["windows"][a].get((ttype, cons), 0.0), 0.0)
    last = ", ".join(f"t_r_{a}, t_f_{a}" for a in top.inputs)
    L = ["  realtime t_eval, t_held;   // last rise / fall of the foot's clock",
         f"  realtime {last};   // last rise / fall of each input",
         "  initial begin",
         "    t_eval = -1.0e9; t_held = -1.0e9;"]
    L += [f"    t_r_{a} = -1.0e9; t_f_{a} = -1.0e9;" for a in top.inputs]
    L += ["  end",
         f"  // precharge: {top.output} goes high when {pre} falls",
         f"  always @(negedge {pre}) state <= 1'b1;",
         f"  // evaluation: the foot ({ev}) conducts; inputs that changed within their setup make X unknown",
         f"  always @(posedge {ev}) begin",
         "    t_eval = $realtime;",
         f"    if ({pre}) state <= ~({fn});"]
    for a in top.inputs:
        su_r, su_f = win(a, "setup_rising", "rise_constraint"), win(a, "setup_rising", "fall_constraint")
        L.append(f"    if ($realtime - t_r_{a} < {su_r:.3f} || $realtime - t_f_{a} < {su_f:.3f}) state <= 1'bx;")
    L += ["  end", f"  always @(negedge {ev}) t_held = $realtime;"]
    for a in top.inputs:
        h_r, h_f = win(a, "hold_falling", "rise_constraint"), win(a, "hold_rising", "fall_constraint")
        L += [f"  // {a} rising while {top.output} is held high shares its charge into the tree",
              f"  always @(posedge {a}) begin",
              f"    t_r_{a} = $realtime;",
              f"    if (state === 1'b1 && {pre} && !{ev} && $realtime - t_held < {h_r:.3f}) state <= 1'bx;",
              "  end",
              f"  always @(negedge {a}) begin",
              f"    t_f_{a} = $realtime;",
              f"    if ({ev} && $realtime - t_eval < {h_f:.3f}) state <= 1'bx;",
              "  end"]
    return L


def module_ports(top) -> tuple:
    """The model's port list: data inputs, clocks, output (no supplies). A
    netlist that instantiates a cell by position follows this order, so the
    LVS stage holds the CDL's .SUBCKT line to it (afpg.signoff.lvs)."""
    return top.inputs + top.clocks + (top.output,)


def model_text(cell: str, lib: libread.Group) -> str:
    spec = parse_name(cell)
    top = build(spec)
    ck = clocks(spec)
    fig = figures(lib, cell)
    fn = " & ".join(top.inputs)
    kind = "conventional four-phase" if spec.version == "c4" else "four-phase"
    L = [f"// {cell}: {kind} dynamic NAND{spec.depth} ({spec.version}, type {spec.gate_type}), behavioural model.",
         f"// Written by afpg.verilog; delays from {lib.args[0]} (middle slew and load).",
         "`timescale 1ns/1ps", "`celldefine",
         f"module {cell} ({', '.join(module_ports(top))});",
         f"  input {', '.join(top.inputs + top.clocks)};", f"  output {top.output};",
         "  reg state;"]
    L += _conventional_body(top, ck, fn, fig) if spec.version == "c4" else _hs_body(top, ck, fn)
    L += [f"  buf ({top.output}, state);", "  specify"]
    if spec.version == "c4":   # precharge-bar only raises X, the foot's clock only lowers it
        L += [f"    ({ck['pre_n']} => {top.output}) = {fig['rise']:.3f};",
              f"    ({eval_clock(spec)} => {top.output}) = {fig['fall']:.3f};"]
    else:
        L.append(f"    ({ck['pre_n']} => {top.output}) = ({fig['rise']:.3f}, {fig['fall']:.3f});")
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


HEAD = "// afpg_stdcell: behavioural models of the AFPG four-phase gates.\n\n"


def library_text(models: list) -> str:
    """The release file holding `models` (one per library cell, in order)."""
    return HEAD + "\n".join(models)


def release_text(root=pathlib.Path("build")) -> str:
    """The model of every library cell from its build view; a cell without
    one is never left out (FileNotFoundError naming every missing view)."""
    paths = [model_path(s.name, root) for s in LIBRARY]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise FileNotFoundError(f"missing input {', '.join(missing)} (python3 -m afpg.verilog <cell>)")
    models = []
    for s, p in zip(LIBRARY, paths):
        text = need(p).read_text()
        if f"\nmodule {s.name} (" not in text or not text.rstrip().endswith("`endcelldefine"):
            raise InputError(f"{p}: not a whole model of {s.name} (module ... `endcelldefine)")
        models.append(text)
    return library_text(models)


def write_release(out: pathlib.Path, root=pathlib.Path("build")) -> pathlib.Path:
    text = release_text(root)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="afpg.verilog")
    ap.add_argument("cell")
    ap.add_argument("--lib", help=f"Liberty to read (default: the cell's {CORNER} view)")
    a = ap.parse_args(argv)
    parse_name(a.cell)
    lib_path = need(a.lib or cell_lib_path(a.cell, CORNER), f"python3 -m afpg.liberty {a.cell}")
    text = model_text(a.cell, libread.read(lib_path))
    out = model_path(a.cell)
    out.write_text(text)
    print(f"[verilog] {a.cell}: {out}")
    return 0


if __name__ == "__main__":
    from .cli import run
    run(main)
