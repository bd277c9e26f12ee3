"""Level 0: the block's one timing spec, tests/cases/block/spec.toml, against
every place that states its values again: the SDC as OpenSTA reads it,
the flow config as Make reads it, the Liberty headers of the library and the
kit, the platform's RC rules; and the spec against itself. Each comparison
returns its mismatches, so the boundary cases change one value in one place
(a copy in a tmp dir) and see exactly that mismatch."""
import functools
import math
import pathlib
import re
import shutil
import subprocess
import tempfile
from typing import NamedTuple

import pytest

from afpg import tech
from afpg.block import blockspec, flow
from afpg.inputs import InputError, need
from afpg.charz import libread
from afpg.charz.grid import GAP
from afpg.spec import LIBRARY
from afpg.topology import CLOCK_ACTIVE
from conftest import ROOT
from tools import garble

BLOCK = ROOT / "tests" / "cases" / "block"
SDC, NETLIST = "afpg_pipe.sdc", "afpg_pipe.v"
RELEASE = ROOT / "lib"                    # the committed release tree (AFPG_LIB)
KIT_LIBS = tech.STDCELL / "lib"
PLATFORM = flow.FLOW_HOME / "platforms" / flow.PLATFORM
TOL = 1e-6     # ns (and pF, V, C): floats agree to this


class Mismatch(NamedTuple):
    key: str        # the spec value (or the config variable) concerned
    place: str      # where it is spelled differently
    spec: object    # what the spec says
    found: object   # what that place says


def sta_ulp(ns: float) -> float:
    """OpenSTA holds times in single precision and its unit conversions cost
    up to one float step (16.7 reads back as 16.699998856): a time it writes
    back is within TOL + that step of the spec."""
    return 2.0 ** (math.frexp(ns)[1] - 24) if ns else 0.0


def same(a, b, times=False) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return abs(a - b) <= TOL + (sta_ulp(a) if times else 0.0)
    if isinstance(a, (list, tuple)) and isinstance(b, (list, tuple)):
        return len(a) == len(b) and all(same(x, y, times) for x, y in zip(a, b))
    return a == b


def compare(out: list, key, place, spec, found, times=False) -> None:
    """times: `found` are times OpenSTA wrote back."""
    if not same(spec, found, times):
        out.append(Mismatch(key, place, spec, found))


def edge_time(spec, clock, edge) -> float:
    return spec["clock"]["ports"][clock]["waveform"][("rise", "fall").index(edge)]


# -- 1. the SDC, evaluated by OpenSTA and written back normalized ------------

STA_SCRIPT = """\
read_liberty {kit_lib}
read_liberty {lib}
read_verilog {block}/{netlist}
link_design {top}
read_sdc {block}/{sdc}
foreach p [get_ports *] {{ puts "port [get_full_name $p] [get_property $p direction]" }}
write_sdc -no_timestamp -digits 9 {out}
"""


def _words(tok: str) -> list:
    """'[get_ports {D1 D2}]' / '{0.1 8.3}' / '[current_design]' -> its words."""
    return re.sub(r"^\[\w+\s*|\]$", "", tok).strip("{} ").split()


@functools.cache
def read_sdc(block: pathlib.Path, release: pathlib.Path) -> dict:
    """The SDC as OpenSTA understood it: netlist ports, clocks, per-port
    delays / transitions / loads, design limits, derates, anything else."""
    need(block / SDC, "block SDC")
    with tempfile.TemporaryDirectory() as tmp:
        out = pathlib.Path(tmp) / "normalized.sdc"
        (pathlib.Path(tmp) / "run.tcl").write_text(STA_SCRIPT.format(
            kit_lib=tech.KIT_LIB_TYP, lib=release / "lib" / "afpg_stdcell_typ_1p20V_25C.lib",
            block=block, netlist=NETLIST, sdc=SDC, top=NETLIST.removesuffix(".v"), out=out))
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"],
                           cwd=tmp, capture_output=True, text=True)
        if r.returncode != 0 or not out.exists():      # the SDC does not read: name it
            errors = [l for l in (r.stdout + r.stderr).splitlines() if l.startswith("Error")]
            raise InputError(f"{block / SDC}: OpenSTA cannot read it (exit {r.returncode}): "
                             + ("; ".join(errors[:2]) or (r.stdout + r.stderr).strip()[-200:]))
        text = out.read_text()
    log = (r.stdout + r.stderr).splitlines()
    s = {"ports": {l.split()[1]: l.split()[2] for l in log if l.startswith("port ")},
         "log": [l for l in log if l.strip() and not l.startswith("port ")],   # warnings
         "clocks": {}, "set_input_delay": {}, "set_output_delay": {},
         "set_input_transition": {}, "set_load": {}, "set_max_transition": [],
         "set_max_capacitance": [], "derate": [], "other": [], "design": None}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        cmd, *args = re.findall(r"\{[^}]*\}|\[[^\]]*\]|\S+", line)
        opts, pos, it = {}, [], iter(args)
        for a in it:
            if a in ("-name", "-period", "-waveform", "-clock"):
                opts[a] = next(it)
            elif re.fullmatch(r"-[a-z_]+", a):
                opts[a] = True
            else:
                pos.append(a)
        if cmd == "current_design":
            s["design"] = pos[0]
        elif cmd == "create_clock":
            s["clocks"][opts["-name"]] = {"source": _words(pos[0]), "period": float(opts["-period"]),
                                          "waveform": [float(w) for w in _words(opts["-waveform"])]}
        elif cmd in ("set_input_delay", "set_output_delay"):
            edge = "fall" if "-clock_fall" in opts else "rise"
            for p in _words(pos[1]):
                s[cmd].setdefault(p, []).append((_words(opts["-clock"])[0], edge, float(pos[0])))
        elif cmd in ("set_input_transition", "set_load"):
            for p in _words(pos[1]):
                s[cmd].setdefault(p, []).append(float(pos[0]))
        elif cmd in ("set_max_transition", "set_max_capacitance") and pos[1] == "[current_design]":
            s[cmd].append(float(pos[0]))
        elif cmd == "set_timing_derate":
            s["derate"].append((set(opts), float(pos[0])))
        else:
            s["other"].append(line)
    return s


def derate_factors(derates, which: str) -> list:
    """Factors that apply to -early or -late. write_sdc leaves out a factor of
    1.0, so 1.0 stays wherever no unrestricted line covers every kind."""
    applying = [(o, v) for o, v in derates if f"-{which}" in o or not o & {"-early", "-late"}]
    restricted = {"-cell_delay", "-cell_check", "-net_delay", "-rise", "-fall", "-clock", "-data"}
    factors = {round(v, 6) for _, v in applying}
    if not any(not o & restricted for o, _ in applying):
        factors.add(1.0)
    return sorted(factors)


def sdc_mismatches(spec, block, release) -> list:
    s, out = read_sdc(block, release), []
    c = spec["clock"]
    compare(out, "design", "sdc current_design", spec["design"], s["design"])
    out += [Mismatch("sdc", "sta log", "", l) for l in s["log"]]
    out += [Mismatch("sdc", "sdc: not in the spec", "", l) for l in s["other"]]
    # every clock: named after its port, on that port, period and waveform
    for name in sorted(set(c["ports"]) | set(s["clocks"])):
        got = s["clocks"].get(name)
        if name not in c["ports"] or got is None:
            out.append(Mismatch(f"clock.ports.{name}", "sdc create_clock", c["ports"].get(name), got))
            continue
        compare(out, f"clock.ports.{name}.source", "sdc create_clock", [name], got["source"])
        compare(out, "clock.period", f"sdc create_clock {name}", c["period"], got["period"], True)
        compare(out, f"clock.ports.{name}.waveform", "sdc create_clock", c["ports"][name]["waveform"],
                got["waveform"], True)
    # per port: what the spec expects (empty where it states nothing) against the SDC
    want = {k: {} for k in ("set_input_delay", "set_input_transition", "set_output_delay", "set_load")}
    for g in spec["inputs"]:
        for p in g["ports"]:
            want["set_input_delay"][p] = sorted((g["clock"], e, g["delay"]) for e in g["edges"])
            want["set_input_transition"][p] = [g["transition"]]
    for p in c["ports"]:
        want["set_input_transition"][p] = [c["port_transition"]]
    for g in spec["outputs"]:
        for p in g["ports"]:
            want["set_output_delay"][p] = sorted((g["clock"], e, g["delay"]) for e in g["edges"])
            want["set_load"][p] = [g["load"]]
    key = {"set_input_delay": "inputs[{p}]", "set_input_transition": "inputs[{p}].transition",
           "set_output_delay": "outputs[{p}]", "set_load": "outputs[{p}].load"}
    for cmd, per_port in want.items():
        for p in sorted(set(per_port) | set(s[cmd])):
            k = "clock.port_transition[{p}]" if cmd == "set_input_transition" and p in c["ports"] \
                else key[cmd]
            compare(out, k.format(p=p), f"sdc {cmd}", per_port.get(p, []), sorted(s[cmd].get(p, [])),
                    times=cmd != "set_load")
    # every netlist port is in the spec and every spec port in the netlist
    spec_ports = {p: "input" for p in c["ports"]}
    spec_ports |= {p: "input" for g in spec["inputs"] for p in g["ports"]}
    spec_ports |= {p: "output" for g in spec["outputs"] for p in g["ports"]}
    for p in sorted(set(spec_ports) | set(s["ports"])):
        compare(out, f"ports[{p}]", f"netlist {NETLIST}", spec_ports.get(p), s["ports"].get(p))
    for lim in ("max_transition", "max_capacitance"):     # limits.in_sdc: set in the SDC
        want = [spec["limits"][lim]] if lim in spec["limits"]["in_sdc"] else []
        compare(out, f"limits.{lim}", f"sdc set_{lim}", want, s[f"set_{lim}"],
                times=lim == "max_transition")
    for which in ("early", "late"):
        compare(out, f"derate.{which}_percent", "sdc set_timing_derate",
                [1 + spec["derate"][f"{which}_percent"] / 100], derate_factors(s["derate"], which))
    return out


# -- 2. the spec against itself and the cells' stated phases ----------------

def phase_of(spec, t) -> int:
    """1..4: T_k = [(k-1)P/4, kP/4) of the period, t taken modulo P."""
    period = spec["clock"]["period"]
    return int((t % period) // (period / 4)) + 1


def spec_mismatches(spec, block, release) -> list:
    c, out = spec["clock"], []
    compare(out, "clock.period", "4 x (clock.phase + clock.gap)", c["period"],
            4 * (c["phase"] + c["gap"]))
    compare(out, "clock.phase", "widest afpg.spec.LIBRARY phase_ns", c["phase"],
            max(s.phase_ns for s in LIBRARY))
    compare(out, "clock.gap", "afpg.charz.grid.GAP", c["gap"], GAP)
    # The edges of all clocks split the period into phases and the gaps
    # between them: the nearest distinct edges are one gap apart, and every
    # pair of neighbouring edges is one gap or one phase apart.
    edges = sorted(w % c["period"] for p in c["ports"].values() for w in p["waveform"])
    dist = [b - a for a, b in zip(edges, edges[1:] + [edges[0] + c["period"]])]
    dist = sorted({round(d, 6) for d in dist if d > TOL})
    compare(out, "clock.gap", "distances between clock edges", [c["gap"], c["phase"]], dist)
    # each clock is active in the phases of the library clock it carries
    for name, port in c["ports"].items():
        level, phases = CLOCK_ACTIVE[port["carries"]]
        rise, fall = port["waveform"]
        high = lambda t: (t - rise) % c["period"] < fall - rise
        got = [k for k in range(1, 5) if high((k - 0.5) * c["period"] / 4) == bool(level)]
        compare(out, f"clock.ports.{name}.waveform", f"phases {port['carries']} is active in",
                sorted(phases), got)
    # an input changes where its launch edges + delay fall; an output is
    # required (capture edge - delay) in the last phase it may change in,
    # in ring order (after 4 comes 1)
    for g in spec["inputs"]:
        got = sorted({phase_of(spec, edge_time(spec, g["clock"], e) + g["delay"]) for e in g["edges"]})
        compare(out, f"inputs[{','.join(g['ports'])}].changes_in", "launch edges + delay",
                sorted(g["changes_in"]), got)
    for g in spec["outputs"]:
        got = sorted({phase_of(spec, edge_time(spec, g["clock"], e) - g["delay"]) for e in g["edges"]})
        last = [p for p in g["may_change_in"] if p % 4 + 1 not in g["may_change_in"]]
        compare(out, f"outputs[{','.join(g['ports'])}].may_change_in", "capture edges - delay",
                last, got)
    return out


# -- 3. the flow config, evaluated by Make ----------------------------------

def config_mismatches(spec, block, release) -> list:
    """The design config and the platform's, as Make evaluates them for the flow."""
    want = {c["flow_variable"]: [(f"corners.{n}.flow_variable",
                                  str(release / "lib" / f"afpg_stdcell_{c['liberty']}.lib"))]
            for n, c in spec["corners"].items()}
    want |= {"SDC_FILE": [("SDC_FILE", str(block.resolve() / SDC))],
             "VERILOG_FILES": [("VERILOG_FILES", str(block.resolve() / NETLIST))],
             "DESIGN_NAME": [("design", spec["design"])],
             "ADDITIONAL_SITES": [("ADDITIONAL_SITES", tech.SITE_NAME)],
             # the RC corner each device corner is timed with is the one the flow extracts
             "RCX_RULES": [(f"corners.{n}.rc", str(PLATFORM / c["rc"].rsplit(":", 1)[0]))
                           for n, c in spec["corners"].items()]}
    need(block / "config.mk", "flow design config")
    r = subprocess.run(["make", "-s", "--no-print-directory", "-f", str(block / "config.mk"),
                        "-f", str(PLATFORM / "config.mk"), "-f", "-",
                        f"AFPG_LIB={release}", f"PLATFORM_DIR={PLATFORM}",
                        *(f"print-{v}" for v in want)],
                       input="print-%: ; @echo '$*=$($*)'\n", capture_output=True, text=True, env=flow.make_env())
    if r.returncode != 0:
        raise InputError(f"{block / 'config.mk'}: Make cannot read it: {r.stderr.strip()[:300]}")
    got = dict(l.split("=", 1) for l in r.stdout.splitlines())
    out = []
    for var, pairs in want.items():
        for key, value in pairs:
            compare(out, key, f"config.mk {var}", [value], got.get(var, "").split())
    for n, c in spec["corners"].items():     # and the model the flow extracts with
        compare(out, f"corners.{n}.rc", "afpg.block.flow.RC_CORNER", c["rc"], flow.RC_CORNER)
    return out


# -- 4. Liberty headers of the library and the kit --------------------------

@functools.cache                              # each file read once (kit: 0.2 s)
def liberty(path: pathlib.Path):
    return libread.read(need(path, "Liberty"))     # a LibertyError names the file and line


def liberty_mismatches(spec, block, release) -> list:
    """Corners and limits of the library's and the kit's Liberty against the
    spec; each figure read by libread.number, so in ns and pF whatever units
    the file states (a LibertyError naming one that is absent)."""
    out, lim = [], spec["limits"]
    for n, c in spec["corners"].items():
        library_lib = release / "lib" / f"afpg_stdcell_{c['liberty']}.lib"
        for path in (library_lib, KIT_LIBS / f"sg13g2_stdcell_{c['liberty']}.lib"):
            h = liberty(path)
            try:
                op = h.one("operating_conditions", h.attr("default_operating_conditions"))
            except KeyError as e:
                raise InputError(f"{path}: {e}") from None
            for q, nom in (("voltage", "nom_voltage"), ("temperature", "nom_temperature")):
                compare(out, f"corners.{n}.{q}", f"{path.name} {nom}", c[q], libread.number(h, nom, h))
                compare(out, f"corners.{n}.{q}", f"{path.name} operating_conditions", c[q],
                        libread.number(op, q, h))
        h = liberty(library_lib)
        compare(out, "limits.max_transition", f"{library_lib.name} default_max_transition",
                lim["max_transition"], libread.number(h, "default_max_transition", h))
        compare(out, "limits.max_capacitance", f"{library_lib.name} default_max_capacitance",
                lim["max_capacitance"], libread.number(h, "default_max_capacitance", h))
        missing = sorted({s.name for s in LIBRARY} - {c.args[0] for c in h.find("cell")})
        if missing:
            out.append(Mismatch("afpg.spec.LIBRARY", f"{library_lib.name} cells", missing, "missing"))
        for cell in h.find("cell"):
            for pin in cell.find("pin"):
                if pin.attr("direction") == "output":
                    compare(out, "limits.max_capacitance", f"{library_lib.name} {cell.args[0]}/{pin.args[0]}",
                            lim["max_capacitance"], libread.number(pin, "max_capacitance", h))
    return out


# -- 5. RC corners: a rules file of the platform and a model it holds -------

def rc_mismatches(spec, block, release) -> list:
    out = []
    for n, c in spec["corners"].items():
        name, model = c["rc"].rsplit(":", 1)
        path = PLATFORM / name
        if not path.is_file():
            out.append(Mismatch(f"corners.{n}.rc", str(PLATFORM), c["rc"], "no such rules file"))
            continue
        with open(path) as f:      # "DensityRate <count> <index> ..." near the top
            rate = next((l.split()[1:] for l in f if l.startswith("DensityRate")), None)
        if not rate or not rate[0].isdigit() or int(rate[0]) != len(rate) - 1 or model not in rate[1:]:
            out.append(Mismatch(f"corners.{n}.rc", f"{name} DensityRate", c["rc"], " ".join(rate or [])))
    return out


# -- the tests ---------------------------------------------------------------

def load_spec(block: pathlib.Path) -> dict:
    return blockspec.read(block / "spec.toml")


CHECKS = {"sdc": sdc_mismatches, "spec": spec_mismatches, "config": config_mismatches,
          "liberty": liberty_mismatches, "rc": rc_mismatches}


def mismatches(block: pathlib.Path, release=RELEASE) -> list:
    spec = load_spec(block)
    return [m for check in CHECKS.values() for m in check(spec, block, release)]


@pytest.mark.parametrize("check", CHECKS)
def test_block_spec_agrees_with(check):
    """The committed spec and each place that spells it again: no mismatch."""
    assert CHECKS[check](load_spec(BLOCK), BLOCK, RELEASE) == []


# One value changed in one place only -> exactly the mismatches named (by spec
# key, sorted); the other files are the committed ones, copied unchanged.
F34 = "set_input_delay 0.3 -clock PH3N -clock_fall [get_ports {F3 F4}]"
SLOW_LIB = "ADDITIONAL_SLOW_LIBS = $(AFPG_LIB)/lib/afpg_stdcell_slow_1p08V_125C.lib"
BOUNDARY = {
    "sdc-waveform-edge": (SDC, "[list [expr {3*$Q + $G}]", "[list [expr {3*$Q + 2*$G}]",
                          ["clock.ports.PH4.waveform"]),
    "sdc-input-delay": (SDC, F34, F34.replace("0.3", "0.35"), ["inputs[F3]", "inputs[F4]"]),
    "sdc-derate": (SDC, "-late 1.0", "-late 1.05", ["derate.late_percent"]),
    "sdc-limit": (SDC, "set_max_transition 0.6408", "set_max_transition 0.6",
                  ["limits.max_transition"]),
    # just inside and just past TOL (at 0.3 ns OpenSTA's float step adds 3e-8 ns)
    "sdc-delay-inside-tol": (SDC, F34, F34.replace("0.3", "0.3000009"), []),
    "sdc-delay-past-tol": (SDC, F34, F34.replace("0.3", "0.3000011"), ["inputs[F3]", "inputs[F4]"]),
    # four places state the slow voltage: the library's and the kit's, nom_voltage and operating_conditions
    "spec-corner-voltage": ("spec.toml", "voltage = 1.08", "voltage = 1.10",
                            ["corners.slow.voltage"] * 4),
    # an edge moved inside a phase: the SDC differs and the edges no longer split gap / phase
    "spec-waveform-edge": ("spec.toml", "waveform = [12.7, 16.7]", "waveform = [12.8, 16.7]",
                           ["clock.gap", "clock.ports.PH4.waveform"]),
    "spec-port-dropped": ("spec.toml", 'ports = ["F3", "F4"]', 'ports = ["F3"]',
                          ["inputs[F4]", "inputs[F4].transition", "ports[F4]"]),
    # a model the rules file lacks (and not the flow's), another rules file (not the flow's)
    "spec-rc-model": ("spec.toml", '125.0\nrc = "rcx_patterns.rules:0"',
                      '125.0\nrc = "rcx_patterns.rules:1"', ["corners.slow.rc"] * 2),
    "spec-rc-file": ("spec.toml", '125.0\nrc = "rcx_patterns.rules:0"',
                     '125.0\nrc = "IHP_rcx_patterns.rules:0"', ["corners.slow.rc"] * 2),
    # a clock port said to carry another clock: its waveform is not that clock's
    "spec-clock-role": ("spec.toml", 'carries = "PH2"', 'carries = "PH4"',
                        ["clock.ports.PH2.waveform"]),
    # the library's own Liberty (the release tree) with another limit
    "lib-limit": ("lib/lib/afpg_stdcell_slow_1p08V_125C.lib", "default_max_transition : 0.640800;",
                  "default_max_transition : 0.650000;", ["limits.max_transition"]),
    # a unit line changed, every number kept: the figures are other times or loads
    "lib-time-unit": ("lib/lib/afpg_stdcell_slow_1p08V_125C.lib", 'time_unit : "1ns";',
                      'time_unit : "1ps";', ["limits.max_transition"]),
    "lib-cap-unit": ("lib/lib/afpg_stdcell_typ_1p20V_25C.lib", "capacitive_load_unit (1,pf);",
                     "capacitive_load_unit (1,ff);", ["limits.max_capacitance"] * 9),
    "config-corner-lib": ("config.mk", SLOW_LIB, SLOW_LIB.replace("slow_1p08V_125C", "typ_1p20V_25C"),
                          ["corners.slow.flow_variable"]),
}


@pytest.mark.parametrize("case", BOUNDARY)
def test_one_value_changed_in_one_place_fails(case, tmp_path):
    file, old, new, expected = BOUNDARY[case]
    block, release = tmp_path / "block", tmp_path / "release"
    shutil.copytree(BLOCK, block)
    shutil.copytree(RELEASE, release)
    path = release / file.removeprefix("lib/") if file.startswith("lib/") else block / file
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not one place in {file}"
    path.write_text(text.replace(old, new))
    found = mismatches(block, release)
    assert sorted(m.key for m in found) == expected, found


def exports(text: str) -> dict:
    """`export VAR = value` lines (indented or not), whitespace normalised."""
    return {m[0]: " ".join(m[1].split())
            for m in re.findall(r"^\s*export\s+(\w+)\s*[:?]?=\s*(.*)$", text, re.M)}


def test_readme_flow_variables_are_the_block_config():
    """The README's "Use in OpenROAD-flow-scripts" variables are the ones the
    CI's flow run takes, to the letter."""
    readme = (ROOT / "README.md").read_text()
    section = readme.split("## Use in OpenROAD-flow-scripts", 1)[1].split("\n## ", 1)[0]
    shown, used = exports(section), exports((BLOCK / "config.mk").read_text())
    assert shown and {k: used.get(k) for k in shown} == shown


# -- garbled inputs: each comparison raises naming the file (and what it
# lacks) or reports the keys it no longer finds; never an empty list ------
CHECK_OF = {"spec.toml": None, SDC: sdc_mismatches, "config.mk": config_mismatches,
            "lib/lib/afpg_stdcell_typ_1p20V_25C.lib": liberty_mismatches}
GARBLED = {   # (file, how) -> what the error says after the file's name, or the keys reported
    # (a list: exactly those; a set: those among others)
    ("spec.toml", "removed"): "missing input", ("spec.toml", "emptied"): "empty",
    ("spec.toml", "truncated"): "", ("spec.toml", "unparsable"): "line 2",
    ("spec.toml", "key dropped"): "outputs[0].load: missing",
    ("spec.toml", "section dropped"): "derate: missing",
    (SDC, "removed"): "missing input", (SDC, "emptied"): "empty",
    # cut after the clocks: every later constraint reported missing (a set: among those)
    (SDC, "truncated"): {"inputs[D1]", "inputs[F4].transition", "outputs[Z].load",
                         "limits.max_transition"},
    (SDC, "unparsable"): "OpenSTA cannot read it",
    (SDC, "key dropped"): ["outputs[Y].load", "outputs[Z].load"],
    # a command OpenSTA reads that no spec key states: reported, never ignored
    (SDC, "line added"): ["sdc"],
    ("config.mk", "removed"): "missing input", ("config.mk", "emptied"): "empty",
    ("config.mk", "truncated"): ["ADDITIONAL_SITES", "corners.slow.flow_variable",
                                 "corners.typ.flow_variable"],
    ("config.mk", "unparsable"): "Make cannot read it",
    ("config.mk", "key dropped"): ["corners.typ.flow_variable"],
    ("lib/lib/afpg_stdcell_typ_1p20V_25C.lib", "emptied"): "empty",
    ("lib/lib/afpg_stdcell_typ_1p20V_25C.lib", "truncated"): ":1402: a string never closed",
    ("lib/lib/afpg_stdcell_typ_1p20V_25C.lib", "key dropped"): "has no number nom_voltage",
}
DROPPED = {"spec.toml": "load = 0.005\n", SDC: "set_load 0.005 [get_ports {Y Z}]\n",
           "config.mk": "export ADDITIONAL_TYP_LIBS  = $(AFPG_LIB)/lib/afpg_stdcell_typ_1p20V_25C.lib\n",
           "lib/lib/afpg_stdcell_typ_1p20V_25C.lib": "  nom_voltage : 1.2;\n"}


@pytest.mark.parametrize("file,how", GARBLED, ids=[f"{f.split('/')[-1]}-{h}" for f, h in GARBLED])
def test_garbled_input_is_named(file, how, tmp_path):
    block, release = tmp_path / "block", tmp_path / "release"
    shutil.copytree(BLOCK, block)
    shutil.copytree(RELEASE / "lib", release / "lib")
    path = release / file.removeprefix("lib/") if file.startswith("lib/") else block / file
    if how == "key dropped":
        text = path.read_text()
        drop = DROPPED[file]
        assert drop in text, f"{drop!r} not in {file}"
        path.write_text(text.replace(drop, "", 1))
    elif how == "line added":
        path.write_text(path.read_text() + "set_max_fanout 8 [current_design]\n")
    elif how == "section dropped":
        text = path.read_text()
        path.write_text(text[:text.index("[derate]")] + text[text.index("[corners.typ]"):])
    else:
        garble(path, how)
    want = GARBLED[(file, how)]
    check = CHECK_OF[file]
    if isinstance(want, (list, set)):
        keys = {m.key for m in check(load_spec(block), block, release)}
        assert (sorted(keys) == want) if isinstance(want, list) else (want <= keys), keys
        return
    with pytest.raises((FileNotFoundError, InputError)) as e:
        spec = load_spec(block)
        check(spec, block, release) if check else None
    msg = str(e.value)
    assert (msg.startswith(f"missing input {path}") if how == "removed"
            else msg.startswith(f"{path}:")) and want in msg, msg
