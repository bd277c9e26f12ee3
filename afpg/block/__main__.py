"""The routed pipeline block: python3 -m afpg.block [--out DIR] [--release DIR]

Builds afpg_pipe (tests/cases/block/), a four-phase pipeline that uses every
library cell, with OpenROAD-flow-scripts from the fresh release tree
(build/release), then signs it off: the four-phase discipline check on the
synthesized and the routed netlist, the kit's KLayout DRC (no density) on the
flow's GDS, the kit's KLayout LVS (strict ports) against OpenROAD's CDL, and
OpenSTA at every corner of the block spec with the flow's parasitics. Prints a
line per step, writes <out>/report.txt (build/block), exits 1 on any miss.

A step that cannot run (a flow output missing or unreadable, a tool missing,
a report without a section its reader needs, a crash) is a miss naming it,
never a pass; inputs missing before the run are one error line and no output.
"""
import argparse
import os
import pathlib
import re
import time
import traceback

from .. import netlist_v, phasecheck, spec
from ..inputs import InputError, need, read_gds
from . import blockspec, flow, gds, signoff, sta

OUT = pathlib.Path("build/block")
RELEASE = pathlib.Path("build/release")
CASES = pathlib.Path("tests/cases/block")
SPEC = CASES / "spec.toml"
SDC = CASES / "afpg_pipe.sdc"
NETLIST = CASES / "afpg_pipe.v"


def say(msg: str) -> None:
    print(msg, flush=True)


def release_views(block_spec: dict, release: pathlib.Path) -> list:
    """The release tree files the flow and the sign-off read."""
    return [release / "lef" / "afpg_stdcell.lef", release / "gds" / "afpg_stdcell.gds",
            release / "cdl" / "afpg_stdcell.cdl",
            *(release / "lib" / f"afpg_stdcell_{c['liberty']}.lib" for c in block_spec["corners"].values())]


def masters(netlist: pathlib.Path, top: str) -> dict:
    """instance -> master of the netlist's top module; InputError naming the
    file if it is not readable Verilog with that module."""
    try:
        mods = netlist_v.read(need(netlist, "gate-level netlist").read_text())
    except (netlist_v.NetlistError, UnicodeDecodeError) as e:
        raise InputError(f"{netlist}: {e}") from None
    if top not in mods or not mods[top].instances:
        raise InputError(f"{netlist}: no module {top} with instances")
    return {i.name: i.cell for i in mods[top].instances}


def check_cdl(path: pathlib.Path, top: str) -> None:
    """OpenROAD's CDL of the top cell: comments, .SUBCKT / .ENDS, X cards and
    continuations only, the top's .SUBCKT closed by .ENDS."""
    lines = need(path, "OpenROAD CDL").read_text(errors="replace").splitlines()
    opened = closed = False
    for n, line in enumerate(lines, 1):
        word = line.split()[0].upper() if line.split() else ""
        if not word or word.startswith(("*", "X", "+")):
            continue
        if word == ".SUBCKT" and line.split()[1:2] == [top]:
            opened = True
        elif word == ".ENDS" and opened:
            closed = True
        elif word not in (".SUBCKT", ".ENDS", ".GLOBAL"):
            raise InputError(f"{path}: line {n}: cannot read {line[:40]!r}")
    if not closed:
        raise InputError(f"{path}: no .SUBCKT {top} ... .ENDS")


def check_spef(path: pathlib.Path, top: str) -> None:
    """OpenRCX's SPEF: its header, the design, and every *D_NET closed by *END."""
    text = need(path, "flow parasitics").read_text(errors="replace")
    if not text.startswith("*SPEF"):
        raise InputError(f"{path}: no *SPEF header")
    if not re.search(rf'^\*DESIGN\s+"{re.escape(top)}"', text, re.M):
        raise InputError(f"{path}: no *DESIGN \"{top}\"")
    nets = len(re.findall(r"^\*D_NET\b", text, re.M))
    ends = len(re.findall(r"^\*END\b", text, re.M))
    if not nets or nets != ends:
        raise InputError(f"{path}: {nets} *D_NET records, {ends} closed by *END")


def check_def(path: pathlib.Path) -> tuple:
    """Die width and height (um) from the routed DEF."""
    text = need(path, "routed DEF").read_text(errors="replace")
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not die or not units or not re.search(r"^END DESIGN", text, re.M):
        raise InputError(f"{path}: no DIEAREA, UNITS or END DESIGN")
    u = int(units[1])
    return (int(die[3]) - int(die[1])) / u, (int(die[4]) - int(die[2])) / u


def spef_of(block_spec: dict, f: flow.Flow) -> dict:
    """Device corner -> SPEF: the flow extracts its one RC corner
    (flow.RC_CORNER); a device corner paired with another has none."""
    out = {}
    for name, c in block_spec["corners"].items():
        if c["rc"] != flow.RC_CORNER:
            raise InputError(f"no SPEF for RC corner {c['rc']} of corner {name}")
        out[name] = f.final_spef
    return out


def run_sta(block_spec, f: flow.Flow, sdc: pathlib.Path, out: pathlib.Path,
            release=RELEASE) -> tuple:
    """OpenSTA on the flow's routed block at every corner of the spec with
    this SDC: (results, corner -> Liberty corner, misses)."""
    corners = {n: c["liberty"] for n, c in block_spec["corners"].items()}
    top = block_spec["design"]
    res = sta.run(f.final_v, spef_of(block_spec, f), sdc, release, corners,
                  masters(f.final_v, top), top, out, clocks=sorted(block_spec["clock"]["ports"]))
    return res, corners, sta.misses(res, corners)


class Block:
    """One sign-off run: its report lines and misses, step by step."""

    def __init__(self, block_spec: dict, out: pathlib.Path, release: pathlib.Path, echo=say):
        self.spec, self.top = block_spec, block_spec["design"]
        self.out, self.release, self.echo = pathlib.Path(out), pathlib.Path(release), echo
        self.rep, self.misses, self.t0 = [f"block {self.top}"], [], time.monotonic()

    def step(self, name: str, fn, *args):
        """fn(*args); anything it raises is a miss naming the step."""
        try:
            return fn(*args)
        except (FileNotFoundError, InputError, RuntimeError) as e:    # a runner's own failure
            self.misses.append(f"{name}: {e}")
        except Exception as e:                    # a crash: where it happened, never a pass
            where = traceback.extract_tb(e.__traceback__)[-1]
            self.misses.append(f"{name}: crashed: {type(e).__name__}: {e} "
                               f"({pathlib.Path(where.filename).name}:{where.lineno})")
        return None

    def report(self, line: str, miss: bool = False) -> None:
        self.rep.append(line)
        self.echo(f"  {line}")
        if miss:
            self.misses.append(line)

    def run_flow(self):
        self.echo(f"[1/5] OpenROAD-flow-scripts ({flow.FLOW_HOME}), library from {self.release}/")
        return self.step("flow", flow.run, self.out / "orfs", self.top, self.release, self.echo,
                         len(os.sched_getaffinity(0)))

    def outputs(self, f: flow.Flow) -> bool:
        """Every flow output readable and whole; the block's cells and size."""
        n = len(self.misses)
        placed = self.step("flow output", masters, f.final_v, self.top)
        self.step("flow output", masters, f.synth_v, self.top)
        die = self.step("flow output", check_def, f.final_def)
        self.step("flow output", read_gds, f.final_gds, self.top)
        self.step("flow output", check_cdl, f.final_cdl, self.top)
        self.step("flow output", check_spef, f.final_spef, self.top)
        viol = self.step("router", f.router_violations)
        if placed is not None:
            counts = {s.name: sum(1 for m in placed.values() if m == s.name) for s in spec.LIBRARY}
            lost = [c for c, k in counts.items() if k == 0]
            self.report(f"cells: {len(placed)} (fillers left out); library cells: "
                        + ", ".join(f"{k} x {c}" for c, k in counts.items()))
            if lost:
                self.misses.append(f"library cells missing from the block: {', '.join(lost)}")
        if die:
            self.report(f"die: {die[0]} x {die[1]} um")
        if viol is not None:
            self.report(f"router violations: {viol}", miss=viol != 0)
        return len(self.misses) == n

    def phases(self, f: flow.Flow) -> None:
        self.echo("[2/5] four-phase discipline check (synthesized and routed netlists)")
        for net in (f.synth_v, f.final_v):
            found = self.step(f"phasecheck {net.name}", lambda: phasecheck.check(
                need(net).read_text(), self.spec, self.top))
            if found is not None:
                self.report(f"phasecheck {net.name}: {len(found)} violations")
                self.misses += [f"phasecheck {net.name}: {v}" for v in found]

    def drc(self, f: flow.Flow) -> None:
        self.echo("[3/5] kit DRC (full deck, no density) on the flow's GDS")
        r = self.step("DRC", signoff.drc, f.final_gds, self.top, self.out / "drc")
        if r is not None:
            self.report(f"DRC items: {r[0]} {r[1] if r[1] else ''}", miss=r[0] != 0)

    def lvs(self, f: flow.Flow) -> None:
        self.echo("[4/5] kit LVS (strict top ports) against OpenROAD's CDL")
        lvs_gds, netlist = self.out / f"{self.top}_lvs.gds", self.out / f"{self.top}_lvs.cdl"
        self.out.mkdir(parents=True, exist_ok=True)
        if self.step("LVS", gds.lvs_copy, f.final_gds, self.top, lvs_gds) is None:
            return
        cdls = [self.release / "cdl" / "afpg_stdcell.cdl"]
        if self.step("LVS", signoff.schematic, f.final_cdl, cdls, netlist) is None:
            return
        r = self.step("LVS", signoff.lvs, lvs_gds, netlist, self.top, self.out / "lvs")
        if r is not None:
            ok, compared, why = r
            self.report(f"LVS: {'match' if ok else 'MISMATCH' if compared else 'DID NOT COMPARE'}")
            if not ok:
                self.misses.append(f"LVS: {'netlists do not match' if compared else 'did not compare'}: "
                                   + "; ".join(why[:5]))

    def timing(self, f: flow.Flow, sdc: pathlib.Path = SDC) -> None:
        self.echo("[5/5] OpenSTA at every corner of the block spec, flow parasitics")
        r = self.step("STA", run_sta, self.spec, f, sdc, self.out / "sta", self.release)
        if r is None:
            return
        res, corners, missed = r
        self.misses += missed
        fmt = lambda v: "no check" if v is None else f"{v} ns"
        lines = [f"worst {kind} slack {c}: {res['slack'].get((c, kind))} ns"
                 for c in corners for kind in ("setup", "hold")]
        cs = res["clock_slack"]
        lines += [f"  {c} {clk}: setup {fmt(cs.get((c, 'setup', clk)))}, hold {fmt(cs.get((c, 'hold', clk)))}"
                  for c in corners for clk in res["clocks"]]
        timed = sum(1 for s in res["arcs"].values() if s is not None)
        lines.append(f"dynamic-cell arcs timed: {timed} of {res['arc_count'] * len(corners)} "
                     f"({res['arc_count']} arcs x {len(corners)} corners)")
        pin, slack = res.get("cap_worst", (None, None))
        lines.append(f"max capacitance: nearest {pin}, slack {slack} pF")
        lines.append(f"max slew violations: {res.get('slew_count')} (UNMET.md row 8)")
        for line in lines + [f"  {l}" for l in res["slew"]]:
            self.report(line)

    def signoff(self, f: flow.Flow) -> None:
        """Every step after the flow; none runs on an unusable flow output."""
        if self.outputs(f):
            self.phases(f)
            self.drc(f)
            self.lvs(f)
            self.timing(f)

    def finish(self) -> int:
        seconds = time.monotonic() - self.t0
        verdict = "PASS" if not self.misses else "FAIL"
        rep = self.rep + [f"run time s: {seconds:.0f}", f"verdict: {verdict}"]
        rep += [f"miss: {x}" for x in self.misses]
        self.out.mkdir(parents=True, exist_ok=True)
        (self.out / "report.txt").write_text("\n".join(rep) + "\n")
        self.echo(f"report: {self.out}/report.txt ({seconds:.0f} s) -> {verdict}")
        for x in self.misses:
            self.echo(f"  miss: {x}")
        return 1 if self.misses else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m afpg.block", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(OUT), help="sign-off folder (default build/block)")
    ap.add_argument("--release", default=str(RELEASE), help="release tree (default build/release)")
    a = ap.parse_args(argv)
    block_spec = blockspec.read(SPEC)
    release = pathlib.Path(a.release)
    for p in [SDC, NETLIST, flow.CONFIG, flow.FLOW_HOME / "Makefile", *release_views(block_spec, release)]:
        need(p, "block input")
    b = Block(block_spec, pathlib.Path(a.out), release)
    f = b.run_flow()
    if f is not None:
        b.signoff(f)
    return b.finish()


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
