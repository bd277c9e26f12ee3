"""Functional bench: input vectors over consecutive four-phase cycles at the
phase width the cell states, X sampled at the end of each evaluation and at
the end of the hold window that follows it, compared with the logic function
in ngspice and with the Verilog model run in Icarus.

A sample is a 1 at or above 90 % of VDD, a 0 at or below 10 %, and neither
(a mismatch) in between.

    python3 -m afpg.charz.functional <cell> --corner typ_1p20V_25C [--netlist PATH]
        [--model PATH] [--run-dir DIR]

DIR (default build/<cell>/char/<corner>/) receives functional/ (ngspice) and
verilog/ (Icarus), so a run on another netlist never overwrites the cell's own.
Both inputs (netlist, Verilog model, default build/<cell>/<cell>.v) are checked
before either simulator runs; a run that cannot be read is an error, never a
verdict (afpg.charz.bench, afpg.charz.icarus).
"""
import argparse
import pathlib
import random

from .. import tech
from ..inputs import need
from ..spec import parse_name
from ..topology import build
from ..verilog import model_path
from . import bench, icarus, netlist as nl
from .grid import phases
from .stimulus import clock_events, data_events, sample_times, pwl

DATA_SLEW = 0.05  # ns
WIRE_CAP = 2e-15  # F, a short wire in addition to the kit inv_1 input
VALID = 0.10      # X must be within this fraction of VDD of a rail
EXHAUSTIVE_UP_TO = 6   # inputs; deeper trees run a fixed list
RANDOM_VECTORS, SEED = 32, 5


def vector_order(n_inputs: int) -> list:
    """Up to EXHAUSTIVE_UP_TO inputs every vector once, all-ones first and
    repeated (two evaluations in a row), and all-ones after all-zeros. Beyond,
    a fixed list: all ones twice, each single zero, each single one, all
    zeros then all ones, the two alternating patterns, and RANDOM_VECTORS from
    a generator of fixed seed. Bit i-1 of a vector is input Ai."""
    full = (1 << n_inputs) - 1
    if n_inputs <= EXHAUSTIVE_UP_TO:
        return [full] + list(range(full)) + [full, full]
    alt = sum(1 << i for i in range(1, n_inputs, 2))           # A2, A4, ... = 1
    rng = random.Random(SEED)
    return ([full, full] + [full ^ (1 << i) for i in range(n_inputs)]
            + [1 << i for i in range(n_inputs)] + [0, full, alt, full ^ alt]
            + [rng.getrandbits(n_inputs) for _ in range(RANDOM_VECTORS)])


def expected(spec, v: int) -> int:
    n = spec.depth
    return 0 if v == (1 << n) - 1 else 1  # NAND


def level(v: float, vdd: float) -> int:
    """1, 0, or -1 for a level that is neither."""
    return 1 if v >= (1 - VALID) * vdd else 0 if v <= VALID * vdd else -1


def levels_text(samples) -> str:
    return "".join("x" if s < 0 else str(s) for s in samples)


def stimulus_events(spec, vectors, fp):
    cycles = len(vectors) + 1
    ev = clock_events(fp, spec, cycles)
    ev.update(data_events(fp, spec, spec.depth, vectors))
    return ev, cycles


def instance(top, ports_in_netlist, name="XDUT", rename=None) -> str:
    rename = rename or {}
    missing = set(top.ports) - set(ports_in_netlist)
    if missing:
        raise nl.NetlistError(f"netlist lacks ports {sorted(missing)}")
    return f"{name} " + " ".join(rename.get(p, p) for p in ports_in_netlist) + f" {top.cell}"


def run_dir(cell: str, corner: str) -> pathlib.Path:
    return pathlib.Path("build") / cell / "char" / corner


def spice_run(cell: str, corner: str, netlist_path, folder=None, probes=()):
    """The bench in ngspice; folder (default run_dir()/functional) holds the deck."""
    spec, top = parse_name(cell), build(parse_name(cell))
    vectors = vector_order(spec.depth)
    fp = phases(spec)
    ev, cycles = stimulus_events(spec, vectors, fp)
    text = bench.dut_netlist(cell, netlist_path)
    vdd = tech.CORNERS[corner][1]
    body = []
    for pin, (init, lst) in ev.items():
        slew = DATA_SLEW if pin in top.inputs else fp.slew
        body.append(f"V{pin} {pin} 0 {pwl(init, lst, vdd, slew)}")
    body.append(instance(top, nl.subckt_ports(text, cell)))
    body += ["XLOAD XL X VDD VSS sg13g2_inv_1", f"CW X 0 {WIRE_CAP:g}"]
    deck = bench.Deck(f"{cell} functional {corner}", corner, text, body,
                      tstop=cycles * fp.period, kit_cells=True,
                      save=["X"] + list(top.clocks) + list(top.inputs) + list(probes))
    w = bench.run(deck, folder or run_dir(cell, corner) / "functional")
    times = sample_times(fp, spec.gate_type, len(vectors))
    samples = [[level(bench.value_at(w, "x", t), vdd) for t in ts] for ts in times]
    margins = [[bench.value_at(w, "x", t) for t in ts] for ts in times]
    return spec, vectors, times, samples, margins


def main(argv=None):
    ap = argparse.ArgumentParser(prog="afpg.charz.functional")
    ap.add_argument("cell")
    ap.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(tech.CORNERS))
    ap.add_argument("--netlist", help="netlist to simulate (default: extracted)")
    ap.add_argument("--prelayout", action="store_true",
                    help="allow the pre-layout netlist when no extraction exists")
    ap.add_argument("--model", help="Verilog model (default build/<cell>/<cell>.v)")
    ap.add_argument("--run-dir", help="run folder (default build/<cell>/char/<corner>)")
    a = ap.parse_args(argv)
    parse_name(a.cell)
    path = nl.choose(a.cell, a.netlist, a.prelayout)
    nl.read(path, a.cell)
    model = need(a.model or model_path(a.cell),
                 f"the Verilog model; run python3 -m afpg.verilog {a.cell}")
    out = pathlib.Path(a.run_dir) if a.run_dir else run_dir(a.cell, a.corner)
    spec = parse_name(a.cell)
    vectors = vector_order(spec.depth)
    # Icarus first: a model that does not compile fails before the longer ngspice run
    vmodel = icarus.run_model(a.cell, vectors, sample_times(phases(spec), spec.gate_type, len(vectors)),
                              phases(spec), out / "verilog", model)
    spec, vectors, times, samples, margins = spice_run(a.cell, a.corner, path, out / "functional")
    bad = 0
    print(f"{a.cell} {a.corner} netlist={path} phases {phases(spec).width} ns")
    for c, v in enumerate(vectors):
        want = expected(spec, v)
        ok = all(s == want for s in samples[c]) and vmodel[c] == samples[c]
        vm = f" verilog={levels_text(vmodel[c])}"
        bad += not ok
        bits = format(v, f"0{spec.depth}b")[::-1]  # A1 first
        volts = " ".join(f"{m:.3f}" for m in margins[c])
        print(f"  cycle {c:2d} A1..A{spec.depth}={bits} want X={want} "
              f"spice={levels_text(samples[c])} ({volts} V){vm} "
              f"{'ok' if ok else 'MISMATCH'}")
    print(f"functional {a.corner}: {'PASS' if not bad else f'FAIL ({bad} cycles)'}")
    return 1 if bad else 0


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
