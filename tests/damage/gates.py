"""The product's gates run on a damaged copy, exactly as sign-off runs them
(the stage commands of afpg, in the folder that holds build/, the repository
root under Make), each read back as a Verdict. A gate that crashed, found an
input missing or printed no verdict has not `ran`: it never counts as
catching anything, nor as passing."""
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNER = "typ_1p20V_25C"


@dataclass
class Verdict:
    gate: str
    failed: bool
    ran: bool
    why: str


def stage(work: pathlib.Path, log: str, module: str, *args) -> tuple:
    """Run `python3 -m module args` in the current folder (paths are relative
    to it, as build/ is); (exit, output), the output also kept in work/<log>."""
    env = dict(os.environ, PYTHONPATH=str(ROOT), PDK="ihp-sg13g2")
    r = subprocess.run([sys.executable, "-m", module, *map(str, args)], env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = r.stdout + r.stderr
    (work / log).write_text(out)
    return r.returncode, out


def _crashed(rc: int, out: str) -> bool:
    return "Traceback" in out or rc not in (0, 1)


def _read(gate: str, rc: int, out: str, failed: bool, why: str) -> Verdict:
    """A printed verdict, held to the stage's exit status (1 on a failure,
    0 on a pass): Make judges the exit, so the two must agree."""
    if _crashed(rc, out):
        return Verdict(gate, True, False, f"crashed (exit {rc})")
    if (rc == 1) != failed:
        return Verdict(gate, True, False, f"exit {rc} disagrees with its printed {'FAIL' if failed else 'PASS'}")
    return Verdict(gate, failed, True, why)


def extract(cell: str, gds: pathlib.Path, work: pathlib.Path) -> pathlib.Path:
    """One Magic extraction of a damaged GDS (afpg.extract), shared by
    Netgen and the extracted simulation; the folder, or None if it failed."""
    out = work / "ext"
    rc, text = stage(work, "extract.out", "afpg.extract", cell, "--gds", gds.resolve(), "--out", out)
    # exit 2: written, with a port of the topology missing from the layout
    ok = rc in (0, 2) and "Traceback" not in text and (out / f"{cell}.lvs.spice").exists()
    return out if ok else None


LVS_LINE = re.compile(r"^\[lvs:(\w+)\] (PASS|FAIL)( \(did not compare\))? in [\d.]+ s(?: \((.*)\))? -> ", re.M)


def lvs(cell: str, work: pathlib.Path, gds=None, ext=None, cdl=None) -> list:
    """The LVS stage (afpg.signoff.lvs): a Verdict per runner (ports,
    klayout, netgen)."""
    args = [cell, "--run-dir", work / "lvs"]
    args += ["--gds", gds] if gds else []
    args += ["--ext", ext] if ext else []
    args += ["--cdl", cdl] if cdl else []
    rc, out = stage(work, "lvs.out", "afpg.signoff.lvs", *args)
    found = {m.group(1): m for m in LVS_LINE.finditer(out)}
    tools = ("ports", "klayout", "netgen")
    if set(found) != set(tools):
        return [Verdict(f"lvs:{t}", True, False, f"no verdict (exit {rc}), see {work / 'lvs.out'}") for t in tools]
    stage_ = _read("lvs", rc, out, any(m.group(2) == "FAIL" for m in found.values()), "")
    if not stage_.ran:
        return [Verdict(f"lvs:{t}", True, False, stage_.why) for t in tools]
    return [Verdict(f"lvs:{t}", found[t].group(2) == "FAIL", not found[t].group(3), found[t].group(4) or "")
            for t in tools]


def drc(cell: str, gds: pathlib.Path, work: pathlib.Path) -> Verdict:
    rc, out = stage(work, "drc.out", "afpg.signoff.drc", "--gds", gds, "--top", cell, "--out", work / "drc")
    m = re.search(rf"^drc {re.escape(cell)}: (\d+) violations \((.*)\)", out, re.M)
    if m is None:
        return Verdict("drc", True, False, f"no verdict (exit {rc})")
    return _read("drc", rc, out, int(m.group(1)) > 0, f"{m.group(1)} violations: {m.group(2)}")


def lefcheck(cell: str, gds: pathlib.Path, lef: pathlib.Path, work: pathlib.Path) -> Verdict:
    rc, out = stage(work, "lefcheck.out", "afpg.signoff.lefcheck", cell, "--gds", gds, "--lef", lef)
    m = re.search(rf"^\[lefcheck\] {re.escape(cell)}: (PASS|FAIL)", out, re.M)
    if m is None:
        return Verdict("lefcheck", True, False, f"no verdict (exit {rc})")
    problems = [l[len("[lefcheck] "):] for l in out.splitlines()
                if l.startswith("[lefcheck] ") and not l.startswith(f"[lefcheck] {cell}:")]
    return _read("lefcheck", rc, out, m.group(1) == "FAIL", "; ".join(problems))


def functional(cell: str, netlist: pathlib.Path, work: pathlib.Path) -> Verdict:
    rc, out = stage(work, "functional.out", "afpg.charz.functional", cell, "--corner", CORNER,
                    "--netlist", netlist, "--run-dir", work / "functional")
    m = re.search(rf"^functional {CORNER}: (PASS|FAIL.*)$", out, re.M)
    if m is None:
        return Verdict("functional", True, False, f"no verdict (exit {rc})")
    return _read("functional", rc, out, m.group(1) != "PASS", m.group(1))


def arccheck(cell: str, lib: pathlib.Path, work: pathlib.Path, name="arccheck") -> tuple:
    """(Verdict, table value in ns or None)."""
    rc, out = stage(work, f"{name}.out", "afpg.charz.arccheck", cell, "--corner", CORNER,
                    "--lib", lib, "--run-dir", work / name)
    m = re.search(r"simulated ([\d.]+) ns, table ([\d.]+) ns, .*: (PASS|FAIL)$", out, re.M)
    if m is None:
        return Verdict("arccheck", True, False, f"no verdict (exit {rc})"), None
    return (_read("arccheck", rc, out, m.group(3) == "FAIL", f"simulated {m.group(1)} ns, table {m.group(2)} ns"),
            float(m.group(2)))
