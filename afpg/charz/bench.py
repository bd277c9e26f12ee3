"""Deck writing, ngspice runs (one run folder each, one thread) and waveform
reading. Measurements are done in Python on the saved waveforms, so one run
serves every figure taken from it.

A run that cannot be measured is a SimError naming the deck or wave file:
ngspice missing, killed or reporting an error; a wave file that is missing,
empty, names other vectors than the deck saved, holds a line that does not
parse or a NaN, or ends before the deck's stop time. A sample time outside
the waveform is an error, never the nearest value."""
import os
import pathlib
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from .. import tech
from ..inputs import InputError, need
from . import netlist as nl

WORKERS = 2  # CPU budget shared with the other helpers / CI


@dataclass
class Deck:
    title: str
    corner: str
    netlist: str                      # adapted netlist text of the cell
    body: list                        # sources, instances, loads (ngspice lines)
    tstop: float                      # ns
    save: list                        # node names written to the waveform file
    kit_cells: bool = False           # include the kit stdcell spice view (loads)
    tstep: float = 0.001              # ns, print step hint
    maxstep: float = 0.02             # ns, upper bound on the internal step
    params: dict = field(default_factory=dict)

    @property
    def vdd(self) -> float:
        return tech.CORNERS[self.corner][1]

    def text(self) -> str:
        section, vdd, temp = tech.CORNERS[self.corner]
        lines = [f"* {self.title}", f".lib cornerMOSlv.lib {section}"]
        if self.kit_cells:
            lines.append(".include sg13g2_stdcell.spice")
        lines += [".include dut.spice", f".temp {temp:g}",
                  # KLU: the sparse solver that scales to decks of many instances
                  ".option reltol=1e-4 abstol=1e-13 vntol=1e-7 klu",
                  f"VDD VDD 0 {vdd:g}", "VSS VSS 0 0"]
        lines += self.body
        vecs = " ".join(n if "(" in n else f"v({n})" for n in self.save)
        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=9",
                  f"tran {self.tstep:g}n {self.tstop:g}n 0 {self.maxstep:g}n",
                  f"wrdata wave.txt {vecs}", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"


class SimError(RuntimeError, InputError):
    """A simulation that cannot be measured (one line, through afpg.cli: exit 1)."""


class Wave(dict):
    """node -> samples ('time' in s), read from `path`."""

    def __init__(self, path, data):
        super().__init__(data)
        self.path = path


def _spiceinit(folder: pathlib.Path) -> None:
    text = tech.NGSPICE_INIT.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def _first_error(log: str) -> str:
    for line in log.splitlines():
        if line.strip().lower().startswith("error"):
            return line.strip()[:160]
    return ""


def run(deck: Deck, folder: pathlib.Path) -> dict:
    """Run one deck in its own folder; returns {'time': s, node: V}."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH")
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    _spiceinit(folder)
    (folder / "dut.spice").write_text(deck.netlist)
    (folder / "deck.spice").write_text(deck.text())
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tech.PDK_ROOT),
               OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    (folder / "ngspice.log").write_text(log)
    err = _first_error(log)
    if r.returncode != 0:
        raise SimError(f"ngspice exited {r.returncode} on {folder / 'deck.spice'} "
                       f"({err or 'killed or crashed'}); see {folder / 'ngspice.log'}")
    if err:
        raise SimError(f"ngspice reported an error on {folder / 'deck.spice'}: {err}")
    wave = folder / "wave.txt"
    if not wave.exists():
        raise SimError(f"ngspice wrote no {wave}; see {folder / 'ngspice.log'}")
    return read_wave(wave, deck.save, deck.tstop)


def read_wave(path: pathlib.Path, save=None, tstop: float = None) -> Wave:
    """The wave file as arrays; with `save` its header must name exactly the
    deck's vectors, with `tstop` (ns) it must reach the deck's stop time."""
    path = need(path, "ngspice wave file")
    with open(path) as f:
        names = f.readline().split()
    if save is not None:
        want = ["time"] + [n if "(" in n else f"v({n})" for n in save]
        if [n.lower() for n in names] != [n.lower() for n in want]:
            raise SimError(f"{path}: header names {names}, the deck saved {want}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise SimError(f"{path}: {_bad_line(path, len(names))}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimError(f"{path}: {data.shape[0]} samples of {data.shape[1]} values, "
                       f"the header names {len(names)}")
    bad = np.nonzero(~np.isfinite(data))
    if len(bad[0]):
        raise SimError(f"{path}: line {bad[0][0] + 2} holds {data[bad][0]} for {names[bad[1][0]]}")
    t = data[:, 0] * 1e9
    if np.any(np.diff(t) < 0):
        raise SimError(f"{path}: time runs backwards at line {int(np.argmax(np.diff(t) < 0)) + 3}")
    if tstop is not None and t[-1] < tstop - 1e-6:
        raise SimError(f"{path}: ends at {t[-1]:.6g} ns, before the deck's stop time "
                       f"{tstop:.6g} ns (truncated)")
    out = {}
    for i, n in enumerate(names):
        key = "time" if i == 0 else n.lower()
        key = key[2:-1] if key.startswith("v(") else key
        out[key] = data[:, i]
    return Wave(path, out)


def _bad_line(path, width: int) -> str:
    with open(path) as f:
        for k, line in enumerate(f, start=1):
            if k == 1:
                continue
            toks = line.split()
            try:
                ok = len(toks) == width and all(float(t) is not None for t in toks)
            except ValueError:
                ok = False
            if not ok:
                return f"line {k} does not parse as {width} numbers: {line.strip()[:80]!r}"
    return "does not parse"


class Rigs:
    """Many cell instances in one deck, each pin on a net driven by its own
    PWL source; identical waveforms share one source."""

    def __init__(self, top):
        self.top = top
        self.lines, self._src = [], {}

    def source(self, wave: str, hint: str) -> str:
        if wave not in self._src:
            net = f"n{hint}_{len(self._src)}"
            self._src[wave] = net
            self.lines.append(f"V{net} {net} 0 {wave}")
        return self._src[wave]

    def add(self, name: str, nets: dict, ports: list, load: str = "") -> None:
        """nets: port -> net (ports not given: VDD/VSS to the rails, X to X_<name>)."""
        full = {"VDD": "VDD", "VSS": "VSS", self.top.output: f"X_{name}"} | nets
        self.lines.append(f"X{name} " + " ".join(full[p] for p in ports)
                          + f" {self.top.cell}")
        if load:
            self.lines.append(load.format(x=full[self.top.output], name=name))


def run_many(jobs) -> list:
    """jobs: [(deck, folder)], run on at most WORKERS ngspice processes."""
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        return list(ex.map(lambda j: run(*j), jobs))


def dut_netlist(cell: str, path) -> str:
    return nl.read(path, cell)


# ---- measurements on waveforms (times in ns) --------------------------------

def crossing(w: dict, node: str, level: float, rising: bool, after: float = 0.0,
             before: float = float("inf")) -> float:
    """First time (ns) in (after, before) where `node` crosses `level` in the
    given direction, linearly interpolated; nan when it does not."""
    if node not in w:
        raise SimError(f"{getattr(w, 'path', 'the waveform')}: no vector {node}")
    t, v = w["time"] * 1e9, w[node]
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else
                     (s[:-1] > 0) & (s[1:] <= 0))[0]
    for i in idx:
        tc = t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i])
        if after < tc < before:
            return float(tc)
    return float("nan")


def _span(w: dict, node: str, t0: float, t1: float):
    """Times (ns) of the waveform, checked to hold `node` and [t0, t1]."""
    where = getattr(w, "path", "the waveform")
    if node not in w:
        raise SimError(f"{where}: no vector {node}")
    t = w["time"] * 1e9
    if not (t[0] <= t0 <= t1 <= t[-1]):
        raise SimError(f"{where}: {node} asked for at {t0:.6g}..{t1:.6g} ns, outside the "
                       f"waveform ({t[0]:.6g}..{t[-1]:.6g} ns)")
    return t


def value_at(w: dict, node: str, t_ns: float) -> float:
    t = _span(w, node, t_ns, t_ns)
    return float(np.interp(t_ns, t, w[node]))


def extreme(w: dict, node: str, t0: float, t1: float, fn=np.min) -> float:
    t = _span(w, node, t0, t1)
    m = (t >= t0) & (t <= t1)
    if not m.any():
        raise SimError(f"{getattr(w, 'path', 'the waveform')}: no sample of {node} in {t0:.6g}..{t1:.6g} ns")
    return float(fn(w[node][m]))
