"""One ngspice deck per cell and corner: the cell at several (clock slew, load)
points of its Liberty tables, every input at 1, two four-phase cycles; the
figures of the second cycle measured by ngspice's .meas (50 % delays from the
clock pin's own crossing, 20-80 % transitions), so no waveform is written or
read in Python.

The stimulus is the library's stated clocking, written here from its
definition rather than from afpg.charz: each phase T1..T4 is the cell's
stated width (afpg.spec.PHASE_NS) and follows a gap of GAP ns; a clock holds
its active level over the phases afpg.topology.CLOCK_ACTIVE gives it, its
edges linear ramps whose 20-80 % time is the slew and whose 50 % point is the
phase boundary. The arc's clock pins (precharge-bar, and the evaluation foot
of the conventional gate) take the table's slew, the other clocks CLOCK_SLEW:
the conditions README.md states for the tables.
"""
import os
import pathlib
import re
import shutil
import subprocess

from .. import tech
from ..inputs import InputError
from ..spec import parse_name
from ..topology import CLOCK_ACTIVE, build, clocks

GAP = 0.2          # ns between phases (README: "0.2 ns apart")
CLOCK_SLEW = 0.05  # ns, 20-80 % edges of the clocks whose slew is no table index
LEAD = 1.0         # ns before the first cycle, so no ramp starts before t = 0
LO, MID, HI = 0.2, 0.5, 0.8   # fractions of VDD: transition and delay thresholds
MAXSTEP = 0.005    # ns, upper bound on ngspice's time step: within 0.2 ps of 0.001 ns runs
PIN_LOAD = 0.005   # pF on X while a pin's charge is measured (the tables' middle load)
SETTLE = 0.05      # ns after an edge's ramp within which its charge is counted


class AuditError(InputError):
    """A run whose figures cannot be read: never a pass."""


def arc_clocks(spec) -> tuple:
    """(precharge-bar, the clock whose rise starts evaluation)."""
    ck = clocks(spec)
    return ck["pre_n"], ck.get("eval", ck["pre_n"])


class Timing:
    def __init__(self, width: float):
        self.width, self.period = width, 4 * (width + GAP)

    def start(self, cycle: int, phase: int) -> float:
        return LEAD + cycle * self.period + GAP + (phase - 1) * (self.width + GAP)

    def active_span(self, pin: str, cycle: int) -> tuple:
        """50 % times at which `pin` turns active and idle in `cycle`."""
        phases = CLOCK_ACTIVE[pin][1]
        return self.start(cycle, min(phases)), self.start(cycle, max(phases)) + self.width


def _source(name, net, pts) -> str:
    return f"{name} {net} 0 PWL(" + " ".join(f"{a:.6g}n {v:.6g}" for a, v in pts) + ")"


def _edges(pts, t50, level, slew) -> None:
    """A linear ramp to `level` whose 20-80 % time is `slew`, centred on t50."""
    half = slew / (HI - LO) / 2
    pts += [(t50 - half, pts[-1][1]), (t50 + half, level)]


def clock_points(pin, t: Timing, slew, vdd, cycles=2) -> list:
    active = CLOCK_ACTIVE[pin][0]
    pts = [(0.0, (1 - active) * vdd)]
    for c in range(cycles):
        up, down = t.active_span(pin, c)
        _edges(pts, up, active * vdd, slew)
        _edges(pts, down, (1 - active) * vdd, slew)
    return pts


def data_edges(spec, t: Timing) -> tuple:
    """50 % times (rise, fall) of a data input in the second cycle, where it
    switches in use: the conventional gate's a quarter and three quarters
    into its precharge phase (its only data window), an HS-PDCMOS input's at
    the starts of the two phases its discharge clock holds (its hold window)."""
    ck = clocks(spec)
    if "eval" in ck:
        first = t.start(1, min(CLOCK_ACTIVE[ck["pre_n"]][1]))
        return first + t.width / 4, first + 3 * t.width / 4
    lo, hi = sorted(CLOCK_ACTIVE[ck["dis"]][1])
    return t.start(1, lo), t.start(1, hi)


class Deck:
    """Sources shared by waveform, one instance per point or pin, and the
    .meas lines that name each figure."""

    def __init__(self, cell, corner, ports):
        self.cell, self.ports, self.corner = cell, ports, corner
        self.spec = parse_name(cell)
        self.top = build(self.spec)
        self.vdd = tech.CORNERS[corner][1]
        self.t = Timing(self.spec.phase_ns)
        self.lines, self.nets, self.meas, self.names = [], {}, [], {}

    def net(self, key, pts) -> str:
        if key not in self.nets:
            self.nets[key] = f"s{len(self.nets)}"
            self.lines.append(_source(f"V{self.nets[key]}", self.nets[key], pts))
        return self.nets[key]

    def clock(self, pin, slew) -> str:
        return self.net((pin, slew), clock_points(pin, self.t, slew, self.vdd))

    def instance(self, tag, pins, load) -> str:
        x = f"x{tag}"
        full = {"VDD": "VDD", "VSS": "VSS", self.top.output: x} | {a: "VDD" for a in self.top.inputs}
        full |= {c: self.clock(c, CLOCK_SLEW) for c in self.top.clocks} | pins
        self.lines += [f"Xd{tag} " + " ".join(full[p] for p in self.ports) + f" {self.cell}",
                       f"Cl{tag} {x} 0 {load:g}p"]
        return x

    def measure(self, what, text) -> None:
        m = f"m{len(self.meas)}"
        self.names[m] = what
        self.meas.append(f"meas tran {m} {text}")

    def timing_point(self, k, slew, load) -> None:
        """cell_rise and rise_transition after precharge-bar falls, cell_fall
        and fall_transition after the evaluation clock rises (second cycle)."""
        pre, ev = arc_clocks(self.spec)
        x = self.instance(f"t{k}", {pre: self.clock(pre, slew), ev: self.clock(ev, slew)}, load)
        t_pre = self.t.active_span(pre, 1)[0]
        t_ev = self.t.active_span(ev, 1)[1 if ev == pre else 0]
        v = lambda f: f"VAL={f * self.vdd:g}"
        r = f"TD={t_pre - slew / (HI - LO):g}n"   # from the start of the clock's ramp
        f = f"TD={t_ev - slew / (HI - LO):g}n"
        pre_edge = "FALL" if CLOCK_ACTIVE[pre][0] == 0 else "RISE"
        ck_pre, ck_ev = f"v({self.clock(pre, slew)})", f"v({self.clock(ev, slew)})"
        for fig, trig, targ in (
                ("cell_rise", f"{ck_pre} {v(MID)} {pre_edge}=1 {r}", f"v({x}) {v(MID)} RISE=1 {r}"),
                ("rise_transition", f"v({x}) {v(LO)} RISE=1 {r}", f"v({x}) {v(HI)} RISE=1 {r}"),
                ("cell_fall", f"{ck_ev} {v(MID)} RISE=1 {f}", f"v({x}) {v(MID)} FALL=1 {f}"),
                ("fall_transition", f"v({x}) {v(HI)} FALL=1 {f}", f"v({x}) {v(LO)} FALL=1 {f}")):
            self.measure(("timing", k, fig), f"TRIG {trig} TARG {targ}")

    def pin_charge(self, pin) -> None:
        """The charge the pin's own source delivers over its rising and its
        falling edge in the second cycle (from the ramp's start to SETTLE
        after its end); the capacitance is that charge over VDD."""
        if pin in self.top.clocks:
            pts = clock_points(pin, self.t, CLOCK_SLEW, self.vdd)
            up, down = self.t.active_span(pin, 1)
            rise, fall = (up, down) if CLOCK_ACTIVE[pin][0] == 1 else (down, up)
        else:
            rise, fall = data_edges(self.spec, self.t)
            pts = [(0.0, 0.0)]
            _edges(pts, rise, self.vdd, CLOCK_SLEW)
            _edges(pts, fall, 0.0, CLOCK_SLEW)
        src = f"Vp{pin}"
        self.lines.append(_source(src, f"p{pin}", pts))
        self.instance(f"p{pin}", {pin: f"p{pin}"}, PIN_LOAD)
        half = CLOCK_SLEW / (HI - LO) / 2
        for edge, t50 in (("rise", rise), ("fall", fall)):
            self.measure(("pin", pin, edge),
                         f"INTEG i({src}) FROM={t50 - half:g}n TO={t50 + half + SETTLE:g}n")

    def text(self, title) -> str:
        section, vdd, temp = tech.CORNERS[self.corner]
        tstop = self.t.start(2, 1) + GAP     # every measured edge lies in the second cycle
        head = [f"* {title}", f".lib cornerMOSlv.lib {section}", ".include dut.spice",
                f".temp {temp:g}", ".option reltol=1e-4 abstol=1e-13 vntol=1e-7",
                f"VDD VDD 0 {vdd:g}", "VSS VSS 0 0"]
        ctl = [".control", f"tran 1p {tstop:g}n 0 {MAXSTEP:g}n"] + self.meas + ["quit", ".endc", ".end"]
        return "\n".join(head + self.lines + ctl) + "\n"


MEAS_LINE = re.compile(r"^\s*(m\d+)\s*=\s*([-+0-9.eE]+)", re.M)


def run(deck: Deck, netlist_text: str, folder: pathlib.Path) -> dict:
    """{what: figure (s or C)} of every measurement; AuditError when ngspice
    is missing, fails, or leaves a measurement unread (X did not switch in
    its window)."""
    if shutil.which("ngspice") is None:
        raise AuditError("ngspice not found on PATH: the timing audit did not run")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(tech.NGSPICE_INIT.read_text() + "\nset num_threads=1\n")
    (folder / "dut.spice").write_text(netlist_text)
    (folder / "audit.spice").write_text(deck.text(f"{deck.cell} Liberty audit {deck.corner}"))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tech.PDK_ROOT), OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "audit.spice"], cwd=folder, env=env, text=True,
                       capture_output=True, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    (folder / "ngspice.log").write_text(log)
    if r.returncode:
        raise AuditError(f"ngspice exited {r.returncode} on {folder / 'audit.spice'}; "
                         f"see {folder / 'ngspice.log'}")
    got = {m: float(v) for m, v in MEAS_LINE.findall(log)}
    lost = [f"{m} {deck.names[m]}" for m in deck.names if m not in got]
    if lost:
        raise AuditError(f"{folder / 'audit.spice'}: no figure for {', '.join(lost)}; "
                         f"see {folder / 'ngspice.log'}")
    return {deck.names[m]: got[m] for m in deck.names}
