"""Four-phase clocks and data as piecewise-linear waveforms (ngspice PWL) and
as event lists (for the Verilog testbench), from one description.

Time is in ns, levels in V. A cycle is T1 gap T2 gap T3 gap T4 gap; every
phase is preceded by a gap, so no two phases ever overlap. Edges are ramps of
the given 20-80 % slew, centred (50 % point) on the phase boundary.
"""
from dataclasses import dataclass

from ..topology import CLOCKS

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


def phase_roles(gate_type: int) -> dict:
    """Which phases each role covers: a type-t gate precharges in T_t, evaluates
    in T_(t+1), discharges/holds in the two others; data changes in T_(t+2)."""
    p = gate_type
    nxt = lambda k: (p - 1 + k) % 4 + 1
    return {"pre": p, "eval": nxt(1), "dis": (nxt(2), nxt(3)), "data": nxt(2),
            "hold_window": (nxt(2), nxt(3))}


def clock_events(fp: FourPhase, gate_type: int, cycles: int) -> dict:
    """pin -> (initial level 0/1, [(t50, new level 0/1), ...])."""
    ck, roles = CLOCKS[gate_type], phase_roles(gate_type)
    p, e = roles["pre"], roles["eval"]
    d1, d2 = roles["dis"]
    ev = {ck["pre_n"]: (1, []), ck["hold"]: (0, []), ck["dis"]: (0, [])}
    # (lists inside the tuples are filled in place)
    for c in range(cycles):
        ev[ck["pre_n"]][1].extend([(fp.start(c, p), 0), (fp.end(c, p), 1)])
        ev[ck["hold"]][1].extend([(fp.start(c, p), 1), (fp.end(c, e), 0)])
        ev[ck["dis"]][1].extend([(fp.start(c, d1), 1), (fp.end(c, d2), 0)])
    for pin, (init, lst) in ev.items():
        lst.sort()
    return ev


def data_events(fp: FourPhase, gate_type: int, n_inputs: int, vectors) -> dict:
    """Input A_i takes bit i-1 of vectors[c] at the start of the data phase
    that precedes the precharge of cycle c, and keeps it through the precharge
    and evaluation phases."""
    roles = phase_roles(gate_type)
    ph = roles["data"]
    back = 1 if ph > roles["pre"] else 0  # type 1: data phase lies in the cycle before
    ev = {}
    for i in range(n_inputs):
        bits = [(v >> i) & 1 for v in vectors]
        lst, level = [], bits[0]
        for c, b in enumerate(bits[1:], start=1):
            if b != level:
                lst.append((fp.start(c - back, ph), b))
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
