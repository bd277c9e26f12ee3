"""Layout versus schematic: kit KLayout LVS (strict ports) and Netgen on a
Magic-extracted netlist.

The schematic is always written from afpg.topology (afpg.cdl), never from the
layout. Both runners exit 0 on a mismatch, so the verdict is read from what
they write:
- KLayout: the deck log must say `Congratulations! Netlists match.` and the
  .lvsdb cross-reference must pair every circuit, net and pin as Match with
  equal pin names. The second reading is kept because the .lvsdb alone calls a
  swapped pin pair a Match (the strict port check lives only in the deck).
- Netgen: the last `Final result:` is `Circuits match uniquely.` and no
  `Property errors were found` (a wrong W still "matches uniquely").
Never run with --ignore_top_ports_mismatch: it lets swapped pins pass.

    python3 -m afpg.signoff.lvs <cell> [--gds PATH] [--netgen [EXT.spice]]
writes build/<cell>/lvs/ (KLayout) and build/<cell>/lvs_netgen/ (Netgen).
"""
import argparse
import pathlib
import re
import subprocess
import time
from dataclasses import dataclass, field

from .. import tech

PASS_LINE = "Congratulations! Netlists match."


@dataclass
class LvsResult:
    tool: str
    passed: bool
    reasons: list = field(default_factory=list)   # why it failed (empty on pass)
    report: str = ""                              # the file the verdict was read from
    seconds: float = 0.0

    def line(self) -> str:
        v = "PASS" if self.passed else "FAIL"
        why = "" if self.passed else " (" + "; ".join(self.reasons) + ")"
        return f"[lvs:{self.tool}] {v} in {self.seconds:.1f} s{why} -> {self.report}"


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


def cdl_to_netgen_spice(cdl: str) -> str:
    """The kit Netgen setup treats sg13_lv_* as four-pin subcircuits (Magic
    writes X-cards), so M-card devices become X-cards of the same model."""
    return re.sub(r"(?m)^M", "XM", cdl)


def lvsdb_problems(lvsdb: pathlib.Path) -> list:
    """What the .lvsdb cross-reference shows as unmatched, plus pins paired
    under different names (a swapped pin pair is otherwise a Match)."""
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(lvsdb))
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


def run_klayout(gds: pathlib.Path, cdl: pathlib.Path, topcell: str,
                run_dir: pathlib.Path) -> LvsResult:
    """Kit KLayout LVS in strict port mode (flat)."""
    gds, cdl, run_dir = (pathlib.Path(p).resolve() for p in (gds, cdl, run_dir))
    for p in (gds, cdl):
        if not p.exists():
            return LvsResult("klayout", False, [f"missing input {p}"])
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*"):               # a stale log must never pass a new run
        if old.is_file():
            old.unlink()
    cmd = [tech.PYTHON_EXE, str(tech.KLAYOUT_LVS), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}"]
    t0 = time.monotonic()
    r = subprocess.run(cmd, capture_output=True, text=True)
    dt = time.monotonic() - t0
    (run_dir / "run.out").write_text(r.stdout + r.stderr)
    log = run_dir / f"{gds.stem}.log"
    lvsdb = run_dir / f"{gds.stem}.lvsdb"
    reasons = []
    if not log.exists():
        reasons.append(f"deck log missing (runner exit {r.returncode})")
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
    return LvsResult("klayout", not reasons, reasons, str(log), dt)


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
    if "Property errors were found" in text:
        reasons.append("property errors")
    return reasons


def run_netgen(ext_spice: pathlib.Path, sch_cdl: pathlib.Path, cell: str,
               out_dir: pathlib.Path, sch_cell: str = None) -> LvsResult:
    """Netgen LVS of a Magic-extracted netlist against the schematic."""
    ext_spice, sch_cdl, out_dir = (pathlib.Path(p).resolve() for p in (ext_spice, sch_cdl, out_dir))
    for p in (ext_spice, sch_cdl):
        if not p.exists():
            return LvsResult("netgen", False, [f"missing input {p}"])
    out_dir.mkdir(parents=True, exist_ok=True)
    sch = out_dir / "schematic.spice"            # Netgen wants .spice names
    sch.write_text(cdl_to_netgen_spice(sch_cdl.read_text()))
    out = out_dir / "netgen.out"
    if out.exists():
        out.unlink()
    cmd = ["netgen", "-batch", "lvs", f"{ext_spice} {cell}", f"{sch} {sch_cell or cell}",
           str(tech.NETGEN_SETUP), str(out), "-json"]
    t0 = time.monotonic()
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=out_dir, stdin=subprocess.DEVNULL)
    dt = time.monotonic() - t0
    (out_dir / "run.out").write_text(r.stdout + r.stderr)
    reasons = netgen_verdict(out)
    return LvsResult("netgen", not reasons, reasons, str(out), dt)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="LVS of a cell (kit KLayout deck, strict ports; optional Netgen)")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="layout to check (default build/<cell>/<cell>.gds)")
    ap.add_argument("--netgen", nargs="?", const="", metavar="EXT.spice",
                    help="also run Netgen on a Magic-extracted netlist "
                         "(default build/<cell>/ext/<cell>.lvs.spice)")
    ap.add_argument("--run-dir", help="output folder (default build/<cell>/lvs)")
    a = ap.parse_args(argv)
    base = pathlib.Path("build") / a.cell
    cdl = write_schematic(a.cell, base / f"{a.cell}.cdl")
    gds = pathlib.Path(a.gds) if a.gds else base / f"{a.cell}.gds"
    run_dir = pathlib.Path(a.run_dir) if a.run_dir else base / "lvs"
    results = [run_klayout(gds, cdl, a.cell, run_dir)]
    if a.netgen is not None:
        ext = pathlib.Path(a.netgen) if a.netgen else base / "ext" / f"{a.cell}.lvs.spice"
        results.append(run_netgen(ext, cdl, a.cell, run_dir.parent / (run_dir.name + "_netgen")))
    for r in results:
        print(r.line())
    return 0 if all(r.passed for r in results) else 1


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
