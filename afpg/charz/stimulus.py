"""Four-phase clocks and data as piecewise-linear waveforms (ngspice PWL) and
as event lists (for the Verilog testbench), from one description.

Time is in ns, levels in V. A cycle is T1 gap T2 gap T3 gap T4 gap; every
phase is preceded by a gap, so no two phases ever overlap. Edges are ramps of
the given 20-80 % slew, centred (50 % point) on the phase boundary.
"""
from dataclasses import dataclass

from ..topology import clocks

SLEW_TO_RAMP = 1 / 0.6  # a linear ramp's 0-100 % time is its 20-80 % time / 0.6


@dataclass(frozen=True)
class FourPhase:
    width: float = 2.0     # ns, length of each phase T1..T4
    gap: float = 0.2       # ns, non-overlap gap before each phase
    slew: float = 0.05     # ns, 20-80 % slew of the clock edges

    @property
    def period(self) -> float:
        return 4 * (self.width + self.gap)

    def start(self, cycle: int, phase: int) -> float:
        """50 % time of the start of phase 1..4 of a cycle."""
        return cycle * self.period + self.gap + (phase - 1) * (self.width + self.gap)

    def end(self, cycle: int, phase: int) -> float:
        return self.start(cycle, phase) + self.width

    @property
    def hold_length(self) -> float:
        """From the end of a gate's evaluation phase to its next precharge:
        the two hold phases and the three gaps around them."""
        return 2 * self.width + 3 * self.gap


def phase_roles(gate_type: int) -> dict:
    """Which phases each role covers: a type-t gate precharges in T_t, evaluates
    in T_(t+1), discharges/holds in the two others; data changes in T_(t+2)."""
    p = gate_type
    nxt = lambda k: (p - 1 + k) % 4 + 1
    return {"pre": p, "eval": nxt(1), "dis": (nxt(2), nxt(3)), "data": nxt(2),
            "hold_window": (nxt(2), nxt(3))}


def clock_spans(spec) -> dict:
    """pin -> (level while active, first phase, last phase) within a cycle.
    HS-PDCMOS: precharge-bar low in the precharge phase, the hold switch on
    from precharge through evaluation, the discharge in the two hold phases.
    Conventional (c4): precharge-bar as HS, the foot's clock high in the
    evaluation phase only."""
    ck, r = clocks(spec), phase_roles(spec.gate_type)
    spans = {ck["pre_n"]: (0, r["pre"], r["pre"])}
    if spec.version == "c4":
        spans[ck["eval"]] = (1, r["eval"], r["eval"])
    else:
        spans[ck["hold"]] = (1, r["pre"], r["eval"])
        spans[ck["dis"]] = (1, *r["dis"])
    return spans


def clock_events(fp: FourPhase, spec, cycles: int) -> dict:
    """pin -> (initial level 0/1, [(t50, new level 0/1), ...])."""
    ev = {}
    for pin, (act, first, last) in clock_spans(spec).items():
        lst = []
        for c in range(cycles):
            lst += [(fp.start(c, first), act), (fp.end(c, last), 1 - act)]
        ev[pin] = (1 - act, sorted(lst))
    return ev


def edge_time(spec, pin: str, edge: str, fp: FourPhase, cycle: int = 1) -> float:
    """50 % time of the rising or falling edge of a clock pin in a cycle."""
    act, first, last = clock_spans(spec)[pin]
    to_active = (edge == "rise") == (act == 1)
    return fp.start(cycle, first) if to_active else fp.end(cycle, last)


def eval_clock(spec) -> str:
    """The clock whose rising edge starts the evaluation (X falls after it):
    precharge-bar for HS-PDCMOS, the foot's clock for the conventional gate."""
    ck = clocks(spec)
    return ck["eval"] if spec.version == "c4" else ck["pre_n"]


def edges(spec, fp: FourPhase, cycle: int = 1):
    """50 % times of the precharge start (precharge-bar falls) and of the
    evaluation start (the evaluation clock rises)."""
    return (edge_time(spec, clocks(spec)["pre_n"], "fall", fp, cycle),
            edge_time(spec, eval_clock(spec), "rise", fp, cycle))


def data_time(spec, fp: FourPhase, cycle: int) -> float:
    """When the vector of a cycle is applied. HS-PDCMOS: at the start of the
    data phase before its precharge (its inputs come from gates of the other
    type, which precharge and evaluate then). Conventional: in the middle of
    its own precharge phase, the only time its inputs may change (a rising
    input while X is held shares X's charge into the tree: docs/topology.md)."""
    roles = phase_roles(spec.gate_type)
    if spec.version == "c4":
        return fp.start(cycle, roles["pre"]) + fp.width / 2
    back = 1 if roles["data"] > roles["pre"] else 0  # type 1: data phase lies in the cycle before
    return fp.start(cycle - back, roles["data"])


def data_events(fp: FourPhase, spec, n_inputs: int, vectors) -> dict:
    """Input A_i takes bit i-1 of vectors[c] at data_time(c) and keeps it
    through the precharge and evaluation phases."""
    ev = {}
    for i in range(n_inputs):
        bits = [(v >> i) & 1 for v in vectors]
        lst, level = [], bits[0]
        for c, b in enumerate(bits[1:], start=1):
            if b != level:
                lst.append((data_time(spec, fp, c), b))
                level = b
        ev[f"A{i + 1}"] = (bits[0], lst)
    return ev


def sample_times(fp: FourPhase, gate_type: int, n_vectors: int) -> list:
    """For the vector of cycle c, two times: the end of its evaluation phase
    and the end of the hold window that follows (just before the next
    precharge)."""
    roles = phase_roles(gate_type)
    e, last = roles["eval"], roles["hold_window"][1]
    return [[fp.end(c, e), fp.end(c + (1 if last < e else 0), last)]
            for c in range(n_vectors)]


def pwl(init: int, events, vdd: float, slew: float) -> str:
    """ngspice PWL source text for an event list (levels 0/1 scaled to vdd)."""
    r = slew * SLEW_TO_RAMP
    pts = [(0.0, init * vdd)]
    level = init
    for t, lv in events:
        if lv == level:
            continue
        pts += [(t - r / 2, level * vdd), (t + r / 2, lv * vdd)]
        level = lv
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"
