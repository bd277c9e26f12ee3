"""The fixed list of damage and boundary cases of a cell (plan()), what each
damages and which gate must catch it for which reason; derived from the
cell's topology only, the same on every cell, nothing drawn at random."""
import pathlib
import re
from dataclasses import dataclass, field

import klayout.db as kdb

from afpg.charz.stimulus import eval_clock
from afpg.signoff import lefcheck
from afpg.spec import parse_name
from afpg.topology import NMOS, build, clocks

from . import geometry as geo, text
from .gates import CORNER

PASS = None                        # expectation: the gate passes
RECORD = "record"                  # run and reported, not judged (UNMET.md says why)
KLAYOUT = r"^(pin|net|device|circuit) |; (pin|net|device|circuit) "   # an .lvsdb mismatch
NETGEN = r"final result: |netlists |property errors"
PORTS = r"port order differs"
LEF_OUT = r"outside the LEF's pins and obstructions"
LEF_PIN = r"not covered by metal"
FUNCTIONAL = r"^FAIL \(\d+ cycles\)$"
HALVED = "halved table"             # arccheck: failed, and its table is half the control's

# LVS tolerances on W and L (docs/lvs.md): KLayout's comparer at its built-in
# relative 1e-6 (the kit deck sets none for MOS), Netgen at the kit setup's
# `tolerance {w 0.01} {l 0.01}`, both relative to the mean of the two values.
TOLERANCE = {"klayout": 1e-6, "netgen": 0.01}

# A1 swapped with a clock: LVS catches every one; the extracted bench, at
# nominal timing, must catch those with these roles (every cell's damage
# report, build/<cell>/damage/report.txt). The swap with the HS hold clock
# and with the conventional foot clock is run and reported, not judged
# (UNMET.md row 5, the skewed-phase bench): in `make damage` at commit
# b941423 the typ functional bench passed it on the HS NAND3s and NAND6s and
# on the conventional NAND3s (both types each) and failed it on both HS
# NAND9s ("FAIL (2 cycles)").
SIM_CATCHES = {"v2": ("pre_n", "dis"), "c4": ("pre_n",)}

# Expectations seen unmet and kept as they are, each a row of UNMET.md: it
# is reported as a known miss and does not fail the run; met one day, it
# fails the run until its row is gone from UNMET.md and from here.
KNOWN_MISSES = {("klayout_inside", "lvs:klayout"): "UNMET.md row 9"}
INSIDE, PAST = 0.98, 1.02           # fractions of the tolerance band


def sized(value: float, rel: float, up: bool, frac: float) -> float:
    """A value `frac` of the way to the tolerance limit of `value`:
    |a - b| = rel * (a + b) / 2 at frac = 1."""
    edge = value * (1 + rel / 2) / (1 - rel / 2) if up else value * (1 - rel / 2) / (1 + rel / 2)
    return value + frac * (edge - value)


@dataclass
class Case:
    name: str
    view: str          # gds | cdl | netgen | lef | lef_gds | lib
    edit: object       # (base, work) -> (damaged file, description)
    expect: dict = field(default_factory=dict)   # gate -> reason pattern, or PASS


def _gds_edit(cell, fn):
    def edit(base, work):
        ly = kdb.Layout()
        ly.read(str(base / f"{cell}.gds"))
        what = fn(ly, ly.cell(cell))
        out = work / f"{cell}.gds"
        ly.write(str(out))
        return out, what
    return edit


def _text_edit(cell, src_name, fn, what):
    def edit(base, work):
        out = work / src_name
        out.write_text(fn((base / src_name).read_text()))
        return out, what
    return edit


def _lef_boxes(base, cell):
    """Metal1 rectangles (nm) of the cell's LEF: {'pins': {pin: [...]}, 'obs': [...]}."""
    m = lefcheck.parse_lef((base / f"{cell}.lef").read_text())[cell]
    nm = lambda r: tuple(round(v * 1000) for v in r)
    return ({p: [nm(r) for l, r in rs if l == "Metal1"] for p, rs in m.pins.items()},
            [nm(r) for l, r in m.obs if l == "Metal1"])


def _metal_past_lef(cell, where):
    def fn(ly, c):
        base = pathlib.Path("build") / cell
        pins, obs = _lef_boxes(base, cell)
        every = obs + [r for rs in pins.values() for r in rs]
        if where == "rail":                       # the middle VDD rail
            targets = sorted(pins["VDD"], key=lambda r: r[0] - r[2])[:1]
        else:                                     # inner straps, largest first
            targets = sorted(obs, key=lambda r: (-(r[2] - r[0]) * (r[3] - r[1]), r))
        for t in targets:
            try:
                return geo.metal_past_lef(ly, c, every, t)
            except geo.DamageError:
                continue
        raise geo.DamageError(f"no {where} edge with room for the box")
    return fn


def plan(cell: str) -> list:
    """The fixed list of cases of a cell."""
    spec = parse_name(cell)
    top = build(spec)
    a1, a2 = top.inputs[:2]
    ev = eval_clock(spec)
    lvs_all = {"lvs:ports": PORTS, "lvs:klayout": KLAYOUT, "lvs:netgen": NETGEN}
    cases = [
        Case("control_gds", "gds", _gds_edit(cell, lambda ly, c: "undamaged copy"),
             {"lvs:ports": PASS, "lvs:klayout": PASS, "lvs:netgen": PASS, "functional": PASS}),
        Case("m1_spacing", "gds", _gds_edit(cell, geo.m1_spacing), {"drc": r"\bM1\.b:\d+"}),
        Case("contact_removed", "gds", _gds_edit(cell, lambda ly, c: geo.contact_removed(ly, c, a1)),
             {"lvs:klayout": KLAYOUT, "lvs:netgen": NETGEN}),
        Case("tree_cut", "gds", _gds_edit(cell, lambda ly, c: geo.tree_cut(ly, c, a1, a2)),
             {"lvs:klayout": KLAYOUT, "lvs:netgen": NETGEN, "functional": FUNCTIONAL}),
        Case("input_pair_swap", "gds", _gds_edit(cell, lambda ly, c: geo.swap_labels(ly, c, a1, a2)),
             {"lvs:klayout": KLAYOUT, "lvs:netgen": NETGEN}),
    ]
    for role, ck in clocks(spec).items():           # A1 with each clock, by role
        sim = FUNCTIONAL if role in SIM_CATCHES[spec.version] else RECORD
        cases.append(Case(f"input_{role}_clock_swap", "gds",
                          _gds_edit(cell, lambda ly, c, ck=ck: geo.swap_labels(ly, c, a1, ck)),
                          {"lvs:klayout": KLAYOUT, "lvs:netgen": NETGEN, "functional": sim}))
    cdl = f"{cell}.cdl"
    cases += [
        Case("cdl_port_swap_inputs", "cdl",
             _text_edit(cell, cdl, lambda t: text.swap_ports(t, cell, a1, a2), f".SUBCKT line: {a1} <-> {a2}"),
             dict(lvs_all)),
        Case("cdl_port_swap_input_clock", "cdl",
             _text_edit(cell, cdl, lambda t: text.swap_ports(t, cell, a1, ev), f".SUBCKT line: {a1} <-> {ev}"),
             dict(lvs_all)),
        Case("cdl_body_swap_inputs", "cdl",
             _text_edit(cell, cdl, lambda t: text.swap_body_nets(t, cell, a1, a2), f"body: nets {a1} <-> {a2}"),
             {"lvs:ports": PASS, "lvs:klayout": KLAYOUT, "lvs:netgen": NETGEN}),
    ]
    # Each runner's W/L limit on four NMOS devices, W up, W down, L up, L
    # down: each alone just inside (must pass), all four just inside together
    # (must pass), and each in turn just past with the other three just
    # inside (must fail, naming that device).
    sizes = [(d, p, up, (d.w if p == "w" else d.l) * 1000) for d, (p, up) in
             zip([d for d in top.devices if d.model == NMOS], (("w", True), ("w", False), ("l", True), ("l", False)))]
    for tool, rel in TOLERANCE.items():
        for alone, past in [(s, None) for s in sizes] + [(None, None)] + [(None, s) for s in sizes]:
            def fn(t, rel=rel, alone=alone, past=past):
                for s in ([alone] if alone else sizes):
                    d, p, up, v = s
                    t = text.set_device_size(t, d.name, p, sized(v, rel, up, PAST if s is past else INSIDE))
                return t
            d, p, up, v = alone or past or sizes[0]
            side = f"{p}_{'up' if up else 'down'}"
            if past is None:
                name = f"{tool}_{side}_inside" if alone else f"{tool}_inside"
                what = (f"{d.name} {p}={sized(v, rel, up, INSIDE):.6f}n ({p} {v:g}n)" if alone else
                        f"W/L of {', '.join(s[0].name for s in sizes)}") + f" just inside {tool}'s {rel:g}"
                verdict = PASS
            else:
                name = f"{tool}_{side}_past"
                what = (f"{d.name} {p}={sized(v, rel, up, PAST):.6f}n ({p} {v:g}n) just past {tool}'s {rel:g}, "
                        f"three more just inside")
                # the device that went past is the one named: KLayout drops
                # the M of the element name, Netgen names the parameter
                verdict = (rf"device \S+ <-> (\S+\.)?{re.escape(d.name[1:])}: " if tool == "klayout"
                           else rf"property {p} of {re.escape(d.name)}: ")
            edit = _text_edit(cell, cdl, fn, what)
            if tool == "klayout":             # far inside Netgen's 1 %
                cases.append(Case(name, "cdl", edit, {"lvs:ports": PASS, "lvs:klayout": verdict, "lvs:netgen": PASS}))
            else:                             # past KLayout's 1e-6 either way: Netgen alone
                cases.append(Case(name, "netgen", edit, {"lvs:netgen": verdict}))
    lef = f"{cell}.lef"
    cases += [
        Case("lef_pin_moved", "lef", _text_edit(cell, lef, lambda t: text.move_lef_pin(t, cell, a1, 1.0),
                                                  f"LEF pin {a1} first RECT moved +1 um in x"),
             {"lefcheck": LEF_PIN}),
        Case("lef_metal_rail", "lef_gds", _gds_edit(cell, _metal_past_lef(cell, "rail")), {"lefcheck": LEF_OUT}),
        Case("lef_metal_strap", "lef_gds", _gds_edit(cell, _metal_past_lef(cell, "strap")), {"lefcheck": LEF_OUT}),
        Case("liberty_halved", "lib",
             _text_edit(cell, f"{cell}__{CORNER}.lib", lambda t: text.halve_table(t, top.output, ev, "cell_fall"),
                        f"Liberty {top.output} cell_fall related to {ev} halved ({CORNER})"),
             {"arccheck": HALVED}),
    ]
    return cases
