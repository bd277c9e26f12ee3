"""Layout versus schematic of a cell: the kit's KLayout LVS (strict ports) on
the GDS and Netgen on its Magic extraction, both against one schematic, and
that schematic's port order held to the Verilog model's.

The schematic is by default the CDL written from afpg.topology (never from
the layout); `--cdl` checks any other one (a user's own, a damaged copy)
through exactly the same stage.

Port order. Both runners pair top-level pins by name and never read the
order of the .SUBCKT line, yet every netlist that instantiates the cell by
position (a block's CDL, a SPICE bench) relies on it. So each runner
compares a wrapper `<cell>_ports` whose one instance is the cell, connected
by position in the Verilog model's port order then VDD VSS
(afpg.verilog.module_ports): the layout side connects the cell's pins by
name, the schematic side by the CDL's positions, so a .SUBCKT line with two
ports exchanged crosses two nets and both runners fail. The .SUBCKT line is
also compared with that order as text, a second line of defence that names
the ports.

Verdicts (both runners exit 0 on a mismatch, so they are read from files):
- KLayout: the deck log says `Congratulations! Netlists match.` and the
  .lvsdb cross-reference pairs every circuit, net, device and pin as Match
  with equal pin names (the .lvsdb alone calls a swapped pin pair a Match;
  the strict port check lives only in the deck). The deck's
  --ignore_top_ports_mismatch is never given: it lets swapped pins pass.
- Netgen: the last `Final result:` is `Circuits match uniquely.` and there
  are no `Property errors` (a wrong W still "matches uniquely").
W and L tolerances: docs/lvs.md.

    python3 -m afpg.signoff.lvs <cell> [--gds GDS [--ext EXT.spice]] [--cdl CDL] [--run-dir DIR]

The extracted netlist defaults to build/<cell>/ext/<cell>.lvs.spice, or,
with --gds, to a Magic extraction of that GDS in DIR/ext. Writes DIR
(default build/<cell>/lvs/): klayout/, netgen/.
"""
import argparse
import pathlib
import re
import subprocess
import time
from dataclasses import dataclass, field

from .. import tech
from ..charz.netlist import subckt_ports

PASS_LINE = "Congratulations! Netlists match."


@dataclass
class LvsResult:
    tool: str
    passed: bool
    reasons: list = field(default_factory=list)   # why it failed (empty on pass)
    report: str = ""                              # the file the verdict was read from
    seconds: float = 0.0
    compared: bool = True                         # False: it never got to a comparison

    def line(self) -> str:
        v = "PASS" if self.passed else "FAIL" if self.compared else "FAIL (did not compare)"
        why = "" if self.passed else " (" + "; ".join(self.reasons) + ")"
        return f"[lvs:{self.tool}] {v} in {self.seconds:.1f} s{why} -> {self.report}"


def port_order(cell: str) -> tuple:
    """The order a positional instance of the cell follows: the Verilog
    model's port list, then the supplies."""
    from ..spec import parse_name
    from ..topology import build
    from ..verilog import module_ports
    return module_ports(build(parse_name(cell))) + ("VDD", "VSS")


def write_schematic(cell: str, out: pathlib.Path) -> pathlib.Path:
    """The CDL of `cell` from its topology; rewritten only when it changed."""
    from ..cdl import cdl_text
    from ..spec import parse_name
    from ..topology import build
    text = cdl_text(build(parse_name(cell)))
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists() or out.read_text() != text:
        out.write_text(text)
    return out


def check_port_order(cdl: pathlib.Path, cell: str) -> LvsResult:
    """The CDL's .SUBCKT line against port_order(cell)."""
    want = list(port_order(cell))
    if not cdl.exists():
        return LvsResult("ports", False, [f"missing input {cdl}"], str(cdl), compared=False)
    text = cdl.read_text(errors="replace")
    got = subckt_ports(text, cell)
    if got is None:
        return LvsResult("ports", False, [f"no .SUBCKT {cell} in {cdl}"], str(cdl), compared=False)
    if not subckt_closed(text, cell):
        return LvsResult("ports", False, [f"no .ENDS after .SUBCKT {cell} in {cdl} (truncated)"],
                         str(cdl), compared=False)
    if got == want:
        return LvsResult("ports", True, [], str(cdl))
    moved = [f"{g} at {i + 1} (Verilog order: {w})" for i, (g, w) in enumerate(zip(got, want)) if g != w]
    if len(got) != len(want):
        moved.append(f"{len(got)} ports, Verilog order has {len(want)}")
    return LvsResult("ports", False, ["CDL .SUBCKT port order differs from the Verilog model's then "
                                      "VDD VSS: " + ", ".join(moved)], str(cdl))


def subckt_closed(text: str, cell: str) -> bool:
    """The subcircuit `cell` has its .ENDS: a netlist cut short has not."""
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, re.I | re.M)
    return bool(m and re.search(r"^\s*\.ends\b", text[m.end():], re.I | re.M))


def wrapper_cdl(cdl_text: str, cell: str) -> str:
    """The schematic and a wrapper that instantiates it by position."""
    order = " ".join(port_order(cell))
    return (cdl_text.rstrip("\n") + f"\n\n* positional wrapper (afpg.signoff.lvs)\n"
            f".SUBCKT {cell}_ports {order}\nX0 {order} {cell}\n.ENDS\n")


def wrapper_gds(gds: pathlib.Path, cell: str, out: pathlib.Path) -> str:
    """A copy of the GDS with a top cell `<cell>_ports` holding one instance
    of the cell; empty string, or what is wrong."""
    import klayout.db as kdb
    from ..inputs import InputError, read_gds
    try:
        ly = read_gds(gds)
    except (FileNotFoundError, InputError) as e:
        return str(e)
    c = ly.cell(cell)
    if c is None:
        return f"GDS {gds} has no cell {cell}"
    if ly.cell(f"{cell}_ports") is not None:
        return f"GDS {gds} already has a cell {cell}_ports"
    top = ly.create_cell(f"{cell}_ports")
    top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans()))
    ly.write(str(out))
    return ""


def lvsdb_problems(lvsdb: pathlib.Path) -> list:
    """What the .lvsdb cross-reference shows as unmatched, plus pins paired
    under different names (a swapped pin pair is otherwise a Match)."""
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    try:
        l2n.read(str(lvsdb))
    except RuntimeError as e:
        return [f"lvsdb unreadable: {str(e).splitlines()[0]}"]
    xref = l2n.xref()
    if xref is None:
        return ["no cross-reference in lvsdb (compare did not run)"]
    ok = kdb.NetlistCrossReference.Match
    bad = []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = (a or b).name
        if cp.status() != ok:
            bad.append(f"circuit {cname}: {cp.status()}")
        if not (a and b):
            bad.append(f"circuit {cname} only on one side")
            continue
        for pp in xref.each_pin_pair(cp):
            pa, pb = pp.first(), pp.second()
            na, nb = (pa.name() if pa else None), (pb.name() if pb else None)
            if pp.status() != ok or not na or not nb or na.upper() != nb.upper():
                bad.append(f"pin {na} <-> {nb}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() != ok:
                na = np_.first().expanded_name() if np_.first() else None
                nb = np_.second().expanded_name() if np_.second() else None
                bad.append(f"net {na} <-> {nb}: {np_.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() != ok:
                da = dp.first().expanded_name() if dp.first() else None
                db_ = dp.second().expanded_name() if dp.second() else None
                bad.append(f"device {da} <-> {db_}: {dp.status()}")
    return bad


def _fresh(run_dir: pathlib.Path) -> pathlib.Path:
    """An emptied run folder: a stale report must never pass a new run."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*"):
        if old.is_file():
            old.unlink()
    return run_dir


def klayout_verdict(log: pathlib.Path, lvsdb: pathlib.Path, rc: int = 0) -> tuple:
    """(reasons the deck's run is not a clean match, whether it compared)."""
    reasons = []
    if not log.exists():
        reasons.append(f"deck log missing (runner exit {rc})")
    else:
        text = log.read_text(errors="replace")
        if PASS_LINE not in text:
            reasons.append("deck log has no pass line")
        if "IGNORE_TOP_PORTS_MISMATCH option: true" in text:
            reasons.append("deck ran with top ports mismatch ignored")
    if not lvsdb.exists():
        reasons.append("lvsdb missing")
    else:
        reasons += lvsdb_problems(lvsdb)
    compared = log.exists() and lvsdb.exists() and not any(
        r.startswith(("lvsdb unreadable", "no cross-reference")) for r in reasons)
    return reasons, compared


def run_klayout(gds: pathlib.Path, cdl: pathlib.Path, topcell: str,
                run_dir: pathlib.Path) -> LvsResult:
    """Kit KLayout LVS in strict port mode (flat) of one top cell."""
    gds, cdl, run_dir = (pathlib.Path(p).resolve() for p in (gds, cdl, run_dir))
    for p in (gds, cdl):
        if not p.exists():
            return LvsResult("klayout", False, [f"missing input {p}"], compared=False)
    _fresh(run_dir)
    cmd = [tech.PYTHON_EXE, str(tech.KLAYOUT_LVS), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}"]
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return LvsResult("klayout", False, [f"missing tool: the kit LVS runner's Python {tech.PYTHON_EXE}"],
                         compared=False)
    dt = time.monotonic() - t0
    (run_dir / "run.out").write_text(r.stdout + r.stderr)
    log, lvsdb = run_dir / f"{gds.stem}.log", run_dir / f"{gds.stem}.lvsdb"
    reasons, compared = klayout_verdict(log, lvsdb, r.returncode)
    return LvsResult("klayout", not reasons, reasons, str(log), dt, compared)


def netgen_verdict(out_txt: pathlib.Path) -> list:
    """Reasons the Netgen report is not a clean pass (empty list = pass)."""
    if not out_txt.exists():
        return ["netgen report missing"]
    text = out_txt.read_text(errors="replace")
    finals = re.findall(r"Final result:\s*\n?\s*(.+)", text)
    reasons = []
    last = finals[-1].strip() if finals else "none"
    if last != "Circuits match uniquely.":
        reasons.append(f"final result: {last}")
    # Each circuit compared ends in one summary line; in a hierarchy a
    # subcircuit's "match uniquely with property errors" leaves the final
    # result at "Circuits match uniquely."
    summaries = re.findall(r"^Netlists (.+)$", text, re.M)
    if not summaries:
        reasons.append("no circuit summary in the report")
    reasons += [f"netlists {s.strip()}" for s in summaries if s.strip() != "match uniquely."]
    # each property error: "<model>:<dev1> vs. <model>:<dev2>:" then
    # " <param> circuit1: <v1>   circuit2: <v2> ..." (circuit1 is the layout)
    for m in re.finditer(r"^\S+:\S+ vs\. \S+:(\S+):\n\s+(\w+) circuit1: (\S+)\s+circuit2: (\S+)", text, re.M):
        reasons.append(f"property {m.group(2)} of {m.group(1)}: layout {m.group(3)}, schematic {m.group(4)}")
    if re.search(r"property errors", text, re.I) and not any("property errors" in r for r in reasons):
        reasons.append("property errors")
    return reasons


def cdl_to_netgen_spice(cdl: str) -> str:
    """The kit Netgen setup treats sg13_lv_* as four-pin subcircuits (Magic
    writes X-cards), so M-card devices become X-cards of the same model."""
    return re.sub(r"(?m)^M", "XM", cdl)


def run_netgen(ext_spice: pathlib.Path, sch_cdl: pathlib.Path, cell: str,
               out_dir: pathlib.Path, sch_cell: str = None) -> LvsResult:
    """Netgen LVS of a Magic-extracted netlist against a schematic, circuit
    `cell` on the layout side and `sch_cell` (default the same) on the other."""
    ext_spice, sch_cdl, out_dir = (pathlib.Path(p).resolve() for p in (ext_spice, sch_cdl, out_dir))
    for p in (ext_spice, sch_cdl):
        if not p.exists():
            return LvsResult("netgen", False, [f"missing input {p}"], compared=False)
    _fresh(out_dir)
    sch = out_dir / "schematic.spice"            # Netgen wants .spice names
    sch.write_text(cdl_to_netgen_spice(sch_cdl.read_text()))
    out = out_dir / "netgen.out"
    cmd = ["netgen", "-batch", "lvs", f"{ext_spice} {cell}", f"{sch} {sch_cell or cell}",
           str(tech.NETGEN_SETUP), str(out), "-json"]
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, cwd=out_dir, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return LvsResult("netgen", False, ["missing tool: netgen is not on PATH"], compared=False)
    dt = time.monotonic() - t0
    (out_dir / "run.out").write_text(r.stdout + r.stderr)
    reasons = netgen_verdict(out)
    compared = out.exists() and "Final result:" in out.read_text(errors="replace")
    return LvsResult("netgen", not reasons, reasons, str(out), dt, compared)


def wrapper_ext(ext_text: str, cell: str):
    """The extracted netlist and a wrapper that connects its pins by name
    (their order in the extracted header is Magic's); None if no subckt."""
    got = subckt_ports(ext_text, cell)
    if got is None:
        return None
    return (ext_text.rstrip("\n") + f"\n\n* positional wrapper (afpg.signoff.lvs)\n"
            f".subckt {cell}_ports {' '.join(port_order(cell))}\nX0 {' '.join(got)} {cell}\n.ends\n")


def _wrapped_schematic(cell: str, cdl: pathlib.Path, run_dir: pathlib.Path) -> pathlib.Path:
    sch = pathlib.Path(run_dir) / f"{cell}_ports.cdl"
    sch.parent.mkdir(parents=True, exist_ok=True)
    if cdl.exists():
        sch.write_text(wrapper_cdl(cdl.read_text(errors="replace"), cell))
    elif sch.exists():
        sch.unlink()
    return sch


def check_klayout(cell: str, gds: pathlib.Path, cdl: pathlib.Path, run_dir: pathlib.Path) -> LvsResult:
    """The kit KLayout deck on the positional wrapper of the GDS and the CDL."""
    if not gds.exists():
        return LvsResult("klayout", False, [f"missing input {gds}"], compared=False)
    sch = _wrapped_schematic(cell, cdl, run_dir)
    lay = pathlib.Path(run_dir) / f"{cell}_ports.gds"
    bad = wrapper_gds(gds, cell, lay)
    if bad:
        return LvsResult("klayout", False, [bad], compared=False)
    return run_klayout(lay, sch, f"{cell}_ports", pathlib.Path(run_dir) / "klayout")


def check_netgen(cell: str, ext: pathlib.Path, cdl: pathlib.Path, run_dir: pathlib.Path) -> LvsResult:
    """Netgen on the positional wrapper of the extracted netlist and the CDL."""
    if not ext.exists():
        return LvsResult("netgen", False, [f"missing input {ext}"], compared=False)
    text = ext.read_text(errors="replace")
    wrapped = wrapper_ext(text, cell)
    if wrapped is None:
        return LvsResult("netgen", False, [f"no .subckt {cell} in {ext}"], compared=False)
    if not subckt_closed(text, cell):
        return LvsResult("netgen", False, [f"no .ends after .subckt {cell} in {ext} (truncated)"],
                         compared=False)
    sch = _wrapped_schematic(cell, cdl, run_dir)
    lay = pathlib.Path(run_dir) / f"{cell}_ports.ext.spice"
    lay.write_text(wrapped)
    return run_netgen(lay, sch, f"{cell}_ports", pathlib.Path(run_dir) / "netgen")


def check(cell: str, gds: pathlib.Path, ext: pathlib.Path, cdl: pathlib.Path,
          run_dir: pathlib.Path) -> list:
    """The stage: port order, KLayout and Netgen; one LvsResult each."""
    return [check_port_order(cdl, cell), check_klayout(cell, gds, cdl, run_dir),
            check_netgen(cell, ext, cdl, run_dir)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m afpg.signoff.lvs",
                                 description="LVS of a cell: port order, kit KLayout deck (strict "
                                             "ports) and Netgen, through a positional wrapper")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="layout to check (default build/<cell>/<cell>.gds)")
    ap.add_argument("--ext", help="Magic-extracted netlist for Netgen (default "
                                  "build/<cell>/ext/<cell>.lvs.spice; with --gds an extraction of it)")
    ap.add_argument("--cdl", help="schematic to check against (default build/<cell>/<cell>.cdl, "
                                  "written from the topology)")
    ap.add_argument("--run-dir", help="output folder (default build/<cell>/lvs)")
    a = ap.parse_args(argv)
    from ..spec import parse_name
    parse_name(a.cell)
    base = pathlib.Path("build") / a.cell
    gds = pathlib.Path(a.gds) if a.gds else base / f"{a.cell}.gds"
    ext = pathlib.Path(a.ext) if a.ext else None if a.gds else base / "ext" / f"{a.cell}.lvs.spice"
    for p in (gds, ext, a.cdl):          # before anything is written
        if p and not pathlib.Path(p).is_file():
            raise FileNotFoundError(f"missing input {p}")
    cdl = pathlib.Path(a.cdl) if a.cdl else write_schematic(a.cell, base / f"{a.cell}.cdl")
    run_dir = pathlib.Path(a.run_dir) if a.run_dir else base / "lvs"
    if ext is None:
        from ..extract import extract
        ext = extract(a.cell, run_dir / "ext", gds)["lvs"]
    results = check(a.cell, gds, ext, cdl, run_dir)
    for r in results:
        print(r.line())
    return 0 if all(r.passed for r in results) else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
