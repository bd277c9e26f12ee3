"""The Verilog model run in Icarus on the functional bench's stimulus
(the same 50 % event times), X read at the same sample times.

A run that cannot be read is an IcarusError naming the model or the log:
iverilog or vvp missing, failing or killed, the testbench not reaching its
$finish, a sample line that does not parse, or a sample missing."""
import pathlib
import re
import shutil
import subprocess

from ..inputs import InputError, need
from ..spec import parse_name
from ..topology import build
from ..verilog import model_path


class IcarusError(RuntimeError, InputError):
    """One line, through afpg.cli: exit 1."""


SAMPLE = re.compile(r"^S (\d+) (\d+) ([01xXzZ])$")


def _ps(t_ns: float) -> int:
    return int(round(t_ns * 1000))


def timed(init: list, sched: list, end_ps: int = None) -> list:
    """The lines of an `initial` block: the `init` statements, then each
    (ps, order, statement) of `sched` in time order, then $finish (at
    end_ps when given)."""
    L, now = ["  initial begin"] + [f"    {s}" for s in init], 0
    for t, _, stmt in sorted(sched):
        if t > now:
            L.append(f"    #{t - now};")
            now = t
        L.append(f"    {stmt}")
    if end_ps is not None:
        L.append(f"    #{max(end_ps - now, 1)};")
    return L + ["    $finish;", "  end"]


def testbench(cell: str, events: dict, times: list) -> str:
    top = build(parse_name(cell))
    pins = top.inputs + top.clocks
    sched = []  # (ps, order, statement)
    for pin, (init, lst) in events.items():
        sched += [(_ps(t), 0, f"{pin} = 1'b{v};") for t, v in lst]
    for c, ts in enumerate(times):
        sched += [(_ps(t), 1, f'$display("S %0d %0d %b", {c}, {k}, {top.output});')
                  for k, t in enumerate(ts)]
    L = ["`timescale 1ps/1ps", "module tb;", f"  reg {', '.join(pins)};",
         f"  wire {top.output};",
         f"  {top.cell} dut (" + ", ".join(f".{p}({p})" for p in pins + (top.output,)) + ");"]
    L += timed([f"{pin} = 1'b{init};" for pin, (init, _) in events.items()], sched)
    return "\n".join(L + ["endmodule"]) + "\n"


def _tool(name: str) -> str:
    if shutil.which(name) is None:
        raise IcarusError(f"{name} not found on PATH")
    return name


def _first(text: str) -> str:
    """The first error line of a tool's output (warnings come before it)."""
    lines = [l.strip() for l in text.splitlines() if l.strip()]
    errors = [l for l in lines if "error" in l.lower()]
    return (errors or lines or ["no output"])[0][:160]


def simulate(testbench_text: str, model: pathlib.Path, folder: pathlib.Path, top: str = "tb") -> str:
    """vvp's output of `testbench_text` (root module `top`) compiled with the
    model (-gspecify, so its specify block's delays act) in `folder`; an
    IcarusError when a tool is missing, fails or stops before $finish."""
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.v").write_text(testbench_text)
    r = subprocess.run([iverilog, "-gspecify", "-s", top, "-o", "sim.vvp", "tb.v", str(model.resolve())],
                       cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "iverilog.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise IcarusError(f"iverilog exited {r.returncode} on {model}: {_first(r.stdout + r.stderr)}")
    r = subprocess.run([vvp, "-n", "sim.vvp"], cwd=folder, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    log = folder / "vvp.log"
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise IcarusError(f"vvp exited {r.returncode} on {folder / 'sim.vvp'} (killed or crashed); see {log}")
    if "$finish called" not in r.stdout:
        raise IcarusError(f"{log}: vvp stopped before the testbench's $finish")
    return r.stdout


def run_model(cell: str, vectors, times, fp, folder: pathlib.Path = None, model=None) -> list:
    """Per cycle, the list of X bits (0/1, or 'x' as -1) at the sample times."""
    from .functional import stimulus_events  # the same stimulus as the spice bench
    model = need(model or model_path(cell), f"the Verilog model; run python3 -m afpg.verilog {cell}")
    ev, _ = stimulus_events(parse_name(cell), vectors, fp)
    folder = folder or pathlib.Path("build") / cell / "char" / "verilog"
    out = simulate(testbench(cell, ev, times), model, folder)
    return read_samples(out, times, folder / "vvp.log")


def read_samples(text: str, times, log) -> list:
    """The `S cycle k bit` lines, each sample exactly once."""
    out = [[None] * len(ts) for ts in times]
    for n, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("S "):
            continue
        m = SAMPLE.match(line.strip())
        if m is None:
            raise IcarusError(f"{log}: line {n} does not parse: {line.strip()[:60]!r}")
        c, k, b = int(m.group(1)), int(m.group(2)), m.group(3)
        if c >= len(out) or k >= len(out[c]) or out[c][k] is not None:
            raise IcarusError(f"{log}: line {n}: sample {c} {k} unexpected or repeated")
        out[c][k] = int(b) if b in "01" else -1
    gone = [(c, k) for c, row in enumerate(out) for k, v in enumerate(row) if v is None]
    if gone:
        raise IcarusError(f"{log}: {len(gone)} samples missing (first: cycle {gone[0][0]} "
                          f"sample {gone[0][1]})")
    return out
