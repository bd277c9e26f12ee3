"""A Liberty written by afpg.liberty, restated in other units: the unit lines
changed and every time and capacitance rescaled, so the file describes the
same cell (what OpenSTA reads from it does not change). Its own line walk
over the writer's layout, sharing no code with afpg.charz.libread, whose
reading of units the tests hold to it.

    restate(text, time="1ps", cap="ff")     the same library in ps and fF
    relabel(text, time="1ps", cap="ff")     the unit lines changed, numbers kept
"""
import re

NS_PER = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0}       # Liberty's time_unit values
PF_PER = {"ff": 1e-3, "pf": 1.0}
CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance", "min_capacitance",
             "max_capacitance", "default_max_capacitance", "default_input_pin_cap",
             "default_inout_pin_cap", "default_output_pin_cap")
TIME_ATTRS = ("max_transition", "default_max_transition")
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")
VARIABLES = {"input_net_transition": "time", "constrained_pin_transition": "time",
             "related_pin_transition": "time", "total_output_net_capacitance": "cap"}
_NUM = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
_ATTR = re.compile(r"^(\s*)(\w+) : (" + _NUM.pattern + r");$")
_UNIT_LINES = (re.compile(r'^(\s*time_unit : )"1ns";$'), re.compile(r"^(\s*capacitive_load_unit )\(1,pf\);$"))


def _scaled(line: str, factor: float) -> str:
    return _NUM.sub(lambda m: f"{float(m.group(0)) * factor:.6f}", line)


def _units(lines, time, cap) -> list:
    out, seen = [], [0, 0]
    for line in lines:
        for k, (pat, new) in enumerate(zip(_UNIT_LINES, (f'"{time}";', f"(1,{cap});"))):
            m = pat.match(line)
            if m:
                line, seen[k] = m.group(1) + new, seen[k] + 1
        out.append(line)
    assert seen == [1, 1], f"unit lines found {seen} times, once each expected"
    return out


def relabel(text: str, time="1ps", cap="ff") -> str:
    return "\n".join(_units(text.split("\n"), time, cap))


def restate(text: str, time="1ps", cap="ff") -> str:
    per = {"time": 1 / NS_PER[time], "cap": 1 / PF_PER[cap]}    # file units per ns, per pF
    out, variables, table = [], {}, None
    for line in _units(text.split("\n"), time, cap):
        s = line.strip()
        m = _ATTR.match(line)
        if m and m.group(2) in CAP_ATTRS + TIME_ATTRS:
            q = "cap" if m.group(2) in CAP_ATTRS else "time"
            line = f"{m.group(1)}{m.group(2)} : {float(m.group(3)) * per[q]:.6f};"
        elif s.startswith("lu_table_template"):
            variables = {}
        elif s.startswith("variable_"):
            k, v = re.match(r"variable_(\d) : (\w+);", s).groups()
            variables[k] = VARIABLES[v]
        elif s.startswith("index_"):
            i = line.index("(")
            line = line[:i] + _scaled(line[i:], per[variables[s[6]]])
        elif re.match(r"(\w+) \(\w+\) \{$", s) and s.split()[0] in TIME_TABLES:
            table = "time"
        elif table and s.startswith('"'):
            line = _scaled(line, per[table])
        elif table and s == ");":
            table = None
        out.append(line)
    return "\n".join(out)
