"""The Verilog model run in Icarus on the functional bench's stimulus
(the same 50 % event times), X read at the same sample times."""
import pathlib
import subprocess

from ..spec import parse_name
from ..topology import build
from ..verilog import model_path


class IcarusError(RuntimeError):
    pass


def _ps(t_ns: float) -> int:
    return int(round(t_ns * 1000))


def testbench(cell: str, events: dict, times: list) -> str:
    top = build(parse_name(cell))
    pins = top.inputs + top.clocks
    sched = []  # (ps, order, statement)
    for pin, (init, lst) in events.items():
        sched += [(_ps(t), 0, f"{pin} = 1'b{v};") for t, v in lst]
    for c, ts in enumerate(times):
        sched += [(_ps(t), 1, f'$display("S %0d %0d %b", {c}, {k}, {top.output});')
                  for k, t in enumerate(ts)]
    sched.sort()
    L = ["`timescale 1ps/1ps", "module tb;", f"  reg {', '.join(pins)};",
         f"  wire {top.output};",
         f"  {top.cell} dut (" + ", ".join(f".{p}({p})" for p in pins + (top.output,)) + ");",
         "  initial begin"]
    L += [f"    {pin} = 1'b{init};" for pin, (init, _) in events.items()]
    now = 0
    for t, _, stmt in sched:
        if t > now:
            L.append(f"    #{t - now};")
            now = t
        L.append(f"    {stmt}")
    L += ["    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def run_model(cell: str, vectors, times, fp, folder: pathlib.Path = None) -> list:
    """Per cycle, the list of X bits (0/1, or 'x' as -1) at the sample times."""
    from .functional import stimulus_events  # the same stimulus as the spice bench
    model = model_path(cell)
    if not model.exists():
        raise IcarusError(f"{model} not found (run python3 -m afpg.verilog {cell})")
    ev, _ = stimulus_events(parse_name(cell), vectors, fp)
    folder = folder or pathlib.Path("build") / cell / "char" / "verilog"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.v").write_text(testbench(cell, ev, times))
    r = subprocess.run(["iverilog", "-gspecify", "-o", "sim.vvp", "tb.v",
                        str(model.resolve())], cwd=folder, capture_output=True, text=True)
    if r.returncode != 0:
        raise IcarusError(f"iverilog failed:\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise IcarusError(f"vvp failed:\n{r.stdout}{r.stderr}")
    out = [[None] * len(ts) for ts in times]
    for line in r.stdout.splitlines():
        if line.startswith("S "):
            _, c, k, b = line.split()
            out[int(c)][int(k)] = int(b) if b in "01" else -1
    if any(v is None for row in out for v in row):
        raise IcarusError(f"missing samples in {folder / 'vvp.log'}")
    return out
