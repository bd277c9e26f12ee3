"""Liberty view of a cell from its ngspice characterization.

    python3 -m afpg.liberty <cell> --corner typ_1p20V_25C [--netlist PATH]

Writes build/<cell>/<cell>__<corner>.lib; afpg.release gathers the cells'
views into the release library <out>/lib/afpg_stdcell_<corner>.lib.
Conventions copied from the kit Liberty: ns, pF, V, 50 % delay thresholds,
20-80 % slews. Output is deterministic: fixed number formatting, no dates.
"""
import argparse
import pathlib
import re

from . import tech
from .charz import constraints, libread, netlist as nl
from .charz.characterize import characterize
from .inputs import InputError, need
from .spec import LIBRARY, parse_name
from .charz.stimulus import eval_clock
from .topology import build, clocks

DELAY_T, CONSTR_T = "afpg_delay_3x3", "afpg_constraint_2x3"


def _n(v: float) -> str:
    return f"{v:.6f}"


def _idx(xs) -> str:
    return '"' + ", ".join(_n(x) for x in xs) + '"'


def _values(rows, ind) -> list:
    out = [f"{ind}values ( \\"]
    for k, r in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        out.append(f'{ind}  "{", ".join(_n(v) for v in r)}"{end}')
    out.append(f"{ind});")
    return out


def _table(kind, template, rows, ind) -> list:
    return [f"{ind}{kind} ({template}) {{"] + _values(rows, ind + "  ") + [f"{ind}}}"]


def library_name(corner: str) -> str:
    return f"afpg_stdcell_{corner}"


def header(corner: str, slews, loads, data_slews) -> list:
    section, vdd, temp = tech.CORNERS[corner]
    name = library_name(corner)
    return [
        f"library ({name}) {{",
        '  comment : "AFPG four-phase dynamic gates for IHP SG13G2, characterized with ngspice (see afpg/charz)";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.002;",
        "  default_input_pin_cap : 0.002;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {_n(slews[-1])};",
        f"  default_max_capacitance : {_n(loads[-1])};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {temp:g};",
        f"  nom_voltage : {vdd:g};",
        f"  voltage_map (VDD, {vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {temp:g};",
        f"    voltage : {vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({DELAY_T}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_idx(slews)});",
        f"    index_2 ({_idx(loads)});",
        "  }",
        f"  lu_table_template ({CONSTR_T}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 ({_idx(data_slews)});",
        f"    index_2 ({_idx(slews)});",
        "  }",
    ]


def cell_area(cell: str, root=pathlib.Path("build")) -> float:
    """SIZE of the cell's LEF macro (um^2)."""
    lef = need(root / cell / f"{cell}.lef", "the cell area comes from the LEF")
    text = lef.read_text()
    macro = text.find(f"MACRO {cell}")
    m = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", re.M).search(text, max(macro, 0))
    if macro < 0 or not m:
        raise InputError(f"{lef}: no MACRO {cell} with a SIZE")
    return float(m.group(1)) * float(m.group(2))


def _cap_attrs(rise, fall, ind) -> list:
    return [f"{ind}capacitance : {_n((rise + fall) / 2)};",
            f"{ind}rise_capacitance : {_n(rise)};",
            f"{ind}fall_capacitance : {_n(fall)};"]


def cell_group(res: dict, area: float) -> list:
    cell = res["cell"]
    spec = parse_name(cell)
    top = build(spec)
    ck = clocks(spec)
    ev = eval_clock(spec)
    slews, loads = res["slews"], res["loads"]
    I = "    "
    out = [f"  cell ({cell}) {{", f"{I}area : {area:.4f};",
           f'{I}pg_pin (VDD) {{', f'{I}  pg_type : primary_power;', f'{I}  voltage_name : "VDD";', f"{I}}}",
           f'{I}pg_pin (VSS) {{', f'{I}  pg_type : primary_ground;', f'{I}  voltage_name : "VSS";', f"{I}}}"]
    # The state X holds between evaluations, as a register clocked by the start
    # of evaluation; the precharge itself is the falling_edge arc of pre_n.
    fn = "&".join(top.inputs)
    out += [f"{I}ff (IQ, IQN) {{", f'{I}  clocked_on : "{ev}";',
            f'{I}  next_state : "!({fn})";', f"{I}}}"]
    for a in top.inputs:
        rc, fc = res["pincap"][a]
        out += [f"{I}pin ({a}) {{", f"{I}  direction : input;",
                f'{I}  related_power_pin : "VDD";', f'{I}  related_ground_pin : "VSS";']
        out += _cap_attrs(rc, fc, I + "  ")
        out.append(f"{I}  max_transition : {_n(slews[-1])};")
        for kind, (ttype, cons, _, (role, _edge), *_rest) in constraints.kinds(spec).items():
            out += [f"{I}  timing () {{", f'{I}    related_pin : "{ck[role]}";',
                    f"{I}    timing_type : {ttype};"]
            out += _table(cons, CONSTR_T, res["constraints"][kind][a], I + "    ")
            out.append(f"{I}  }}")
        out.append(f"{I}}}")
    for c in top.clocks:
        rc, fc = res["pincap"][c]
        out += [f"{I}pin ({c}) {{", f"{I}  direction : input;", f"{I}  clock : true;",
                f'{I}  related_power_pin : "VDD";', f'{I}  related_ground_pin : "VSS";']
        out += _cap_attrs(rc, fc, I + "  ")
        out += [f"{I}  max_transition : {_n(slews[-1])};", f"{I}}}"]
    a = res["arcs"]
    out += [f"{I}pin ({top.output}) {{", f"{I}  direction : output;", f'{I}  function : "IQ";',
            f'{I}  related_power_pin : "VDD";', f'{I}  related_ground_pin : "VSS";',
            f"{I}  min_capacitance : {_n(loads[0])};", f"{I}  max_capacitance : {_n(loads[-1])};",
            f"{I}  timing () {{", f'{I}    related_pin : "{ev}";',
            f"{I}    timing_sense : non_unate;", f"{I}    timing_type : rising_edge;"]
    out += _table("cell_fall", DELAY_T, a["cell_fall"], I + "    ")
    out += _table("fall_transition", DELAY_T, a["fall_transition"], I + "    ")
    out += [f"{I}  }}", f"{I}  timing () {{", f'{I}    related_pin : "{ck["pre_n"]}";',
            f"{I}    timing_sense : non_unate;", f"{I}    timing_type : falling_edge;"]
    out += _table("cell_rise", DELAY_T, a["cell_rise"], I + "    ")
    out += _table("rise_transition", DELAY_T, a["rise_transition"], I + "    ")
    out += [f"{I}  }}", f"{I}}}", "  }"]
    return out


def library_text(corner: str, results: list, areas: list) -> str:
    lines = header(corner, results[0]["slews"], results[0]["loads"], results[0]["data_slews"])
    for res, area in zip(results, areas):
        lines += cell_group(res, area)
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_lib_path(cell: str, corner: str, root=pathlib.Path("build")) -> pathlib.Path:
    return root / cell / f"{cell}__{corner}.lib"


def release_text(corner: str, root=pathlib.Path("build")) -> str:
    """The release library of `corner`: the cell group of every library cell,
    in LIBRARY order, under the header the cells' views share. A cell without
    a view is never left out: FileNotFoundError naming every missing view;
    a view that is empty, does not parse, holds another cell or another
    header is an InputError naming it."""
    paths = [cell_lib_path(s.name, corner, root) for s in LIBRARY]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise FileNotFoundError(f"missing input {', '.join(missing)} "
                                f"(python3 -m afpg.liberty <cell> --corner {corner})")
    head, body = None, []
    for spec, p in zip(LIBRARY, paths):
        text = need(p).read_text()
        cells = [c.args for c in libread.parse(text, str(p)).find("cell")]
        start = text.find(f"\n  cell ({spec.name}) {{") + 1
        if cells != [[spec.name]] or start == 0:
            raise InputError(f"{p}: holds cells {cells}, not {spec.name} alone")
        if head is None:
            head, first = text[:start], p
        elif text[:start] != head:
            raise InputError(f"{p}: library header differs from {first}'s")
        body.append(text[start:text.rindex("}")])
    out = head + "".join(body) + "}\n"
    libread.parse(out, f"release library {library_name(corner)}")
    return out


def write_release(corner: str, out_dir: pathlib.Path, root=pathlib.Path("build")) -> pathlib.Path:
    """<out_dir>/afpg_stdcell_<corner>.lib (release_text), written only once
    every cell's view has been read."""
    text = release_text(corner, root)
    out = out_dir / f"{library_name(corner)}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="afpg.liberty")
    ap.add_argument("cell")
    ap.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(tech.CORNERS))
    ap.add_argument("--netlist", help="netlist to characterize (default: extracted)")
    ap.add_argument("--out", help="write only this file (no release copy)")
    a = ap.parse_args(argv)
    parse_name(a.cell)
    path = nl.choose(a.cell, a.netlist)
    area = cell_area(a.cell)           # every input read before the simulations start
    res = characterize(a.cell, a.corner, path)
    text = library_text(a.corner, [res], [area])
    libread.parse(text)  # the text written must read back
    if a.out:
        pathlib.Path(a.out).write_text(text)
        print(f"{a.out} ({res['runtime_s']} s)")
        return 0
    out = cell_lib_path(a.cell, a.corner)
    out.write_text(text)
    how = f"from {res['from_twin']}" if "from_twin" in res else f"{res['runtime_s']} s of simulation"
    print(f"[liberty] {a.cell} {a.corner}: {out} ({how})")
    return 0


if __name__ == "__main__":
    from .cli import run
    run(main, kit=True)
