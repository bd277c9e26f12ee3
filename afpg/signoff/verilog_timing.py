"""A release tree's Verilog timing against its own typ Liberty, apart from
the code that writes the models (afpg.verilog): a fault in that writer
agrees with the writer, never with this.

Each library cell's model runs in Icarus (-gspecify) on this module's own
four-phase stimulus (every clock of the cell from topology.CLOCK_ACTIVE, each
turning on GAP after its phase starts and off as its phase ends; every input
high), and the delays are measured on X's own edges in the second cycle:
  - X's rise after the falling edge of the related pin of the falling_edge
    arc, against that arc's cell_rise, and X's fall after the rising edge of
    the rising_edge arc's related pin, against its cell_fall; each table
    read at its middle entry (index len//2 of each axis, the point the
    models state), within DELAY_TOL (0.5 ps: the models state whole ps);
  - a conventional (c4) model also acts on its windows: for each input and
    each constraint table, the input's edge WINDOW_STEP inside the table's
    largest figure from the related clock's edge makes X unknown, and
    WINDOW_STEP (2 ps) outside leaves X at its logic value (the other
    inputs high).
Icarus takes no timing checks, so the $setuphold lines are read, not
simulated: one line for each constraint table, with the edges its
timing_type and constraint name, the limit its middle entry (a negative one
as 0), within DELAY_TOL, and no other line.

    judge(tree) -> misses   (afpg.signoff.release_check runs it on each tree)

A model, Liberty group or simulation that cannot be read is a miss naming
it; a tree without its typ Liberty or its Verilog is a FileNotFoundError
naming the file (a miss in the release check).
"""
import math
import pathlib
import re
import tempfile

from ..charz import icarus, libread
from ..inputs import InputError, need
from ..liberty import library_name
from ..release import LIBNAME
from ..spec import LIBRARY, parse_name
from ..topology import CLOCK_ACTIVE, build, clocks

DELAY_TOL = 0.0005    # ns: the models state whole ps, which Icarus keeps exactly
WINDOW_STEP = 0.002   # ns: an edge this far inside or outside a window (the bench's
                      # edges fall on whole ps: a model window more than 2.5 ps off
                      # the table's is refused, one within 1.5 ps passes)
PHASE = 10            # ns: the bench's phase width, plus the largest window
GAP = 1               # ns: a clock turns on this long after its phase starts
CORNER = "typ_1p20V_25C"
CYCLES_FOR_DELAYS = 2
EDGE = {"rising": "posedge", "falling": "negedge"}


# The check reads the tables itself, not through afpg.verilog's _middle or
# libread.table_max, which the writer uses: a fault there is not shared.
def middle(tab: dict) -> float:
    v = tab["values"]
    return v[len(v) // 2][len(v[0]) // 2]


def largest(tab: dict) -> float:
    return max(x for row in tab["values"] for x in row)


def liberty_figures(lib: libread.Group, cell: str) -> dict:
    """What the Liberty states of `cell`: 'rise'/'fall' as (related pin,
    middle delay), 'constraints' as [(timing_type, constraint, related pin,
    input, table)]."""
    top = build(parse_name(cell))
    c = lib.one("cell", cell)
    out = {"constraints": []}
    for t in c.one("pin", top.output).find("timing"):
        kind = {"falling_edge": ("rise", "cell_rise"), "rising_edge": ("fall", "cell_fall")}.get(
            t.attr("timing_type"))
        if kind:
            out[kind[0]] = (t.attr("related_pin"), middle(libread.table(t.one(kind[1]), lib)))
    for a in top.inputs:
        for t in c.one("pin", a).find("timing"):
            for cons in ("rise_constraint", "fall_constraint"):
                for g in t.find(cons):
                    out["constraints"].append((t.attr("timing_type"), cons, t.attr("related_pin"), a,
                                               libread.table(g, lib)))
    missing = [k for k in ("rise", "fall") if k not in out]
    if missing:
        raise InputError(f"{lib.where}: cell({cell}) has no clock-to-{top.output} {' or '.join(missing)} arc")
    return out


def clock_edges(spec, phase: float, cycles: int) -> dict:
    """clock -> [(time ns, level)] over `cycles` four-phase cycles, each
    starting with the phase in which the cell precharges (after one idle
    phase); every clock starts inactive."""
    ck = clocks(spec)
    first = min(CLOCK_ACTIVE[ck["pre_n"]][1])
    out = {}
    for pin in ck.values():
        on, active = CLOCK_ACTIVE[pin]
        offs = sorted((p - first) % 4 for p in active)
        if offs != list(range(offs[0], offs[-1] + 1)):
            raise ValueError(f"{pin}: phases {sorted(active)} are not one run from T{first}")
        ev = [(0.0, 1 - on)]
        for k in range(cycles):
            t0 = phase * (1 + 4 * k)
            ev += [(t0 + offs[0] * phase + GAP, on), (t0 + (offs[-1] + 1) * phase, 1 - on)]
        out[pin] = ev
    return out


def edge_times(events, level) -> list:
    return [t for t, v in events[1:] if v == level]


def window_cases(fig) -> list:
    """One case a cycle: each constraint table's window, an edge of its
    input WINDOW_STEP inside (when the window is wider than that) and
    WINDOW_STEP outside."""
    cases = []
    for ttype, cons, rel, a, tab in fig["constraints"]:
        w = largest(tab)
        for inside in (True, False):
            step = w - WINDOW_STEP if inside else max(w, 0.0) + WINDOW_STEP
            if step > 0:
                kind, ref_dir = ttype.split("_")
                cases.append(dict(a=a, ttype=ttype, cons=cons, rel=rel, w=w, inside=inside, step=step,
                                  kind=kind, ref_dir=ref_dir, start=0 if cons == "rise_constraint" else 1))
    return cases


def testbench(cell, levels: dict, samples: list, end: float) -> str:
    """levels: pin -> [(time ns, level)], the first at 0; samples: times at
    which X is printed as `S n bit`; every change of X is printed `E ps bit`."""
    top = build(parse_name(cell))
    pins = list(top.inputs + top.clocks)
    sched = [(round(t * 1000), 0, f"{p} = 1'b{v};") for p, ev in levels.items() for t, v in ev[1:]]
    sched += [(round(t * 1000), 1, f'$display("S {n} %b", {top.output});') for n, t in enumerate(samples)]
    L = ["`timescale 1ps/1ps", "module tb;", f"  reg {', '.join(pins)};", f"  wire {top.output};",
         f"  {cell} dut ({', '.join(f'.{p}({p})' for p in pins + [top.output])});",
         f'  always @({top.output}) $display("E %0t %b", $time, {top.output});']
    L += icarus.timed([f"{p} = 1'b{levels[p][0][1]};" for p in pins], sched, round(end * 1000))
    return "\n".join(L + ["endmodule"]) + "\n"


LINE = re.compile(r"^(E|S) (\d+) ([01xXzZ])$")


def read_output(text: str, where) -> tuple:
    """([(ps, bit)] of X's changes, {sample: bit}); a line that does not
    parse is an InputError naming it."""
    changes, samples = [], {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith(("E ", "S ")):
            continue
        m = LINE.match(line.strip())
        if not m:
            raise InputError(f"{where}: line {n} does not parse: {line.strip()[:60]!r}")
        if m.group(1) == "E":
            changes.append((int(m.group(2)), m.group(3).lower()))
        else:
            samples[int(m.group(2))] = m.group(3).lower()
    return changes, samples


def delay_misses(cell, out, fig, clock_levels, changes, cycle) -> list:
    """X's first change after the related clock's edge in cycle `cycle`
    (0-based) against the Liberty's middle delay."""
    misses = []
    for sense, bit, clock_level in (("rise", "1", 0), ("fall", "0", 1)):
        rel, want = fig[sense]
        if rel not in clock_levels:
            misses.append(f"{cell}: the {sense} arc's related pin {rel} is no clock of the cell")
            continue
        t_ref = round(edge_times(clock_levels[rel], clock_level)[cycle] * 1000)
        first = next(((t, b) for t, b in changes if t >= t_ref), None)
        if first is None or first[1] != bit:
            misses.append(f"{cell}: after {rel} {'falls' if clock_level == 0 else 'rises'} "
                          f"{out} goes {first[1] if first else 'nowhere'}, want {bit} after {want:.4f} ns")
            continue
        got = (first[0] - t_ref) / 1000
        if abs(got - want) > DELAY_TOL + 1e-9:
            misses.append(f"{cell}: {out} {sense}s {got:.3f} ns after {rel}, the Liberty's cell_{sense} "
                          f"{want:.4f} ns (tolerance {DELAY_TOL * 1000:g} ps)")
    return misses


def simulate(cell: str, model: pathlib.Path, fig: dict, folder: pathlib.Path) -> list:
    spec = parse_name(cell)
    top = build(spec)
    cases = window_cases(fig) if spec.version == "c4" else []
    phase = PHASE + math.ceil(max([c["w"] for c in cases] + [0.0]))   # whole ns: edges on whole ps
    cycles = CYCLES_FOR_DELAYS + len(cases)
    levels = clock_edges(spec, phase, cycles)
    clock_levels = dict(levels)
    for a in top.inputs:
        levels[a] = [(0.0, 1)]
    samples = []
    for n, c in enumerate(cases):
        t0 = phase * (1 + 4 * (CYCLES_FOR_DELAYS + n))
        for a in top.inputs:        # each input's level at the cycle's start
            levels[a].append((t0, c["start"] if a == c["a"] else 1))
        if c["rel"] not in clock_levels:
            raise InputError(f"{cell}: {c['a']}'s {c['ttype']} related pin {c['rel']} is no clock of the cell")
        ref = next(t for t in edge_times(levels[c["rel"]], 1 if c["ref_dir"] == "rising" else 0)
                   if t0 <= t < t0 + 4 * phase)    # the related clock's edge in this case's cycle
        levels[c["a"]].append((ref - c["step"] if c["kind"] == "setup" else ref + c["step"], 1 - c["start"]))
        samples.append(t0 + 4 * phase - GAP / 2)
    text = icarus.simulate(testbench(cell, levels, samples, phase * (1 + 4 * cycles)), model, folder)
    changes, got = read_output(text, folder / "vvp.log")
    misses = delay_misses(cell, top.output, fig, clock_levels, changes, CYCLES_FOR_DELAYS - 1)
    for n, c in enumerate(cases):
        at_eval = c["start"] if c["kind"] == "hold" else 1 - c["start"]
        want = "x" if c["inside"] else str(1 - at_eval)      # NAND, the other inputs high
        if n not in got:
            misses.append(f"{cell}: sample {n} missing from {folder / 'vvp.log'}")
        elif got[n] != want:
            misses.append(f"{cell}: {c['a']} {'rising' if c['start'] == 0 else 'falling'} {c['step']:.3f} ns "
                          f"{'before' if c['kind'] == 'setup' else 'after'} {c['rel']} {c['ref_dir']} "
                          f"({c['ttype']} {c['cons']}, largest {c['w']:.4f} ns: "
                          f"{'inside' if c['inside'] else 'outside'}) leaves {top.output} {got[n]}, want {want}")
    return misses


SETUPHOLD = re.compile(r"^\$setuphold \((posedge|negedge) (\w+), (posedge|negedge) (\w+), "
                       r"(\d+\.\d+), (\d+\.\d+)\);$")
PATH_DELAY = re.compile(r"^\((\w+) => (\w+)\) = (\(\d+\.\d+, \d+\.\d+\)|\d+\.\d+);$")


def specify_lines(text: str, cell: str, where) -> list:
    """The lines of the model's specify block; a model without one, or
    with a line neither a path delay nor a $setuphold, is an InputError."""
    m = re.search(r"^module %s \(.*?^endmodule" % re.escape(cell), text, re.S | re.M)
    if not m:
        raise InputError(f"{where}: no module {cell}")
    body = re.search(r"^  specify\n(.*?)^  endspecify", m.group(0), re.S | re.M)
    if not body:
        raise InputError(f"{where}: module {cell} has no specify block")
    lines = [l.strip() for l in body.group(1).splitlines() if l.strip()]
    odd = [l for l in lines if not (SETUPHOLD.match(l) or PATH_DELAY.match(l))]
    if odd:
        raise InputError(f"{where}: module {cell}: specify line not read here: {odd[0][:70]!r}")
    return lines


def setuphold_misses(cell: str, lines: list, fig: dict) -> list:
    """Each constraint table against one $setuphold line (edges, pins, limit
    within DELAY_TOL); a line left over is a miss too."""
    have = [SETUPHOLD.match(l) for l in lines if l.startswith("$setuphold")]
    have = [(m.group(1), m.group(2), m.group(3), m.group(4), float(m.group(5)), float(m.group(6)))
            for m in have]
    misses = []
    for ttype, cons, rel, a, tab in fig["constraints"]:
        kind, ref_dir = ttype.split("_")
        lim = max(middle(tab), 0.0)
        want = (EDGE[ref_dir], rel, "posedge" if cons == "rise_constraint" else "negedge", a,
                lim if kind == "setup" else 0.0, lim if kind == "hold" else 0.0)
        hit = next((h for h in have if h[:4] == want[:4] and abs(h[4] - want[4]) <= DELAY_TOL + 1e-9
                    and abs(h[5] - want[5]) <= DELAY_TOL + 1e-9), None)
        if hit is None:
            misses.append(f"{cell}: no $setuphold ({want[0]} {rel}, {want[2]} {a}, {want[4]:.4f}, "
                          f"{want[5]:.4f}) for {a}'s {ttype} {cons}")
        else:
            have.remove(hit)
    misses += [f"{cell}: $setuphold ({h[0]} {h[1]}, {h[2]} {h[3]}, {h[4]:.3f}, {h[5]:.3f}) "
               f"answers no constraint table" for h in have]
    return misses


def judge(tree: pathlib.Path) -> list:
    """Every library cell's model in TREE/verilog/ against TREE's typ Liberty."""
    lib_path = need(tree / "lib" / f"{library_name(CORNER)}.lib")
    model = need(tree / "verilog" / f"{LIBNAME}.v")
    lib = libread.read(lib_path)
    text = model.read_text()
    misses = []
    with tempfile.TemporaryDirectory(prefix="afpg-verilog-timing-") as tmp:
        for s in LIBRARY:
            try:
                fig = liberty_figures(lib, s.name)
                lines = specify_lines(text, s.name, model)
                misses += setuphold_misses(s.name, lines, fig)
                misses += simulate(s.name, model, fig, pathlib.Path(tmp) / s.name)
            except InputError as e:
                misses.append(str(e))
    return [f"{model} against {lib_path}: {m}" for m in misses]
