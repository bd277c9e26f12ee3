"""Deck writing, ngspice runs (one run folder each, one thread) and waveform
reading. Measurements are done in Python on the saved waveforms, so one run
serves every figure taken from it."""
import os
import pathlib
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from .. import tech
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


class SimError(RuntimeError):
    pass


def _spiceinit(folder: pathlib.Path) -> None:
    text = tech.NGSPICE_INIT.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run(deck: Deck, folder: pathlib.Path) -> dict:
    """Run one deck in its own folder; returns {'time': s, node: V}."""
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
                       capture_output=True, text=True)
    (folder / "ngspice.log").write_text(r.stdout + r.stderr)
    wave = folder / "wave.txt"
    if r.returncode != 0 or not wave.exists():
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
        raise SimError(f"ngspice failed in {folder} (rc {r.returncode}):\n{tail}")
    return read_wave(wave)


def read_wave(path: pathlib.Path) -> dict:
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    out = {}
    for i, n in enumerate(names):
        key = "time" if i == 0 else n.lower()
        key = key[2:-1] if key.startswith("v(") else key
        out[key] = data[:, i]
    return out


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
    return nl.adapt(pathlib.Path(path).read_text(), cell)


# ---- measurements on waveforms (times in ns) --------------------------------

def crossing(w: dict, node: str, level: float, rising: bool, after: float = 0.0,
             before: float = float("inf")) -> float:
    """First time (ns) in (after, before) where `node` crosses `level` in the
    given direction, linearly interpolated; nan when it does not."""
    t, v = w["time"] * 1e9, w[node]
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else
                     (s[:-1] > 0) & (s[1:] <= 0))[0]
    for i in idx:
        tc = t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i])
        if after < tc < before:
            return float(tc)
    return float("nan")


def value_at(w: dict, node: str, t_ns: float) -> float:
    return float(np.interp(t_ns, w["time"] * 1e9, w[node]))


def extreme(w: dict, node: str, t0: float, t1: float, fn=np.min) -> float:
    t = w["time"] * 1e9
    m = (t >= t0) & (t <= t1)
    return float(fn(w[node][m]))
