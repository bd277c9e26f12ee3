"""OpenSTA on the routed block at every device corner of the block spec:
worst setup / hold slack per corner and per clock, and every Liberty arc of
every dynamic cell instance timed (a constraint or clock-to-X arc that no
path uses is a miss: single-cycle STA would pass it silently).

The SDC is the block's own (tests/cases/block/afpg_pipe.sdc), the netlist and
SPEF the flow's; each device corner takes the Liberty of the kit and of the
library at that corner, and the SPEF of the RC corner the spec pairs with it.
"""
import os
import pathlib
import re
import subprocess

from .. import tech
from ..charz import libread

TCL = pathlib.Path(__file__).with_name("sta.tcl")
KIT_LIB = tech.STDCELL / "lib"


def arcs(netlist_cells: dict, lib: pathlib.Path) -> list:
    """(instance, pin, related pin, timing type) of every timing arc of every
    instance of a library cell; netlist_cells: instance -> master."""
    cells = {c.args[0]: c for c in libread.read(lib).find("cell")}
    out = set()
    for inst, master in sorted(netlist_cells.items()):
        if master not in cells:
            continue
        for pin in cells[master].find("pin"):
            for t in pin.find("timing"):
                out.add((inst, pin.args[0], t.attr("related_pin"), t.attr("timing_type")))
    return sorted(out)


def run(netlist: pathlib.Path, spef_of: dict, sdc: pathlib.Path, release: pathlib.Path,
        corners: dict, netlist_cells: dict, top: str, out: pathlib.Path) -> dict:
    """corners: name -> Liberty corner (e.g. typ -> typ_1p20V_25C); spef_of:
    name -> SPEF file. Returns {"slack": {(corner, kind): ns|None},
    "clock_slack": {(corner, kind, clock): ns|None}, "arcs": {(corner, inst, pin,
    related, type): ns|None}, "arc_count": arcs per corner, "slew" / "cap":
    [violating pins], "cap_worst": (pin, slack pF), "rc": sta exit code}."""
    out.mkdir(parents=True, exist_ok=True)
    lib_of = lambda lc: [KIT_LIB / f"sg13g2_stdcell_{lc}.lib", release / "lib" / f"afpg_stdcell_{lc}.lib"]
    arc_list = arcs(netlist_cells, lib_of(next(iter(corners.values())))[1])
    (out / "arcs.txt").write_text("".join(" ".join(a) + "\n" for a in arc_list))
    env = dict(os.environ, METRICS=str(out / "metrics.txt"), ARCS=str(out / "arcs.txt"),
               REPORT=str(out / "timing.rpt"), LIMITS=str(out / "limits.rpt"),
               NETLIST=str(netlist), SDC=str(sdc), TOP=top,
               CORNERS="\n".join(" ".join([c, str(spef_of[c])] + [str(p) for p in lib_of(lc)])
                                 for c, lc in corners.items()))
    (out / "metrics.txt").unlink(missing_ok=True)
    with open(out / "sta.log", "w") as log:
        rc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], env=env,
                            stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    res = {"slack": {}, "clock_slack": {}, "arcs": {}, "slew": [], "cap": [], "rc": rc,
           "arc_count": len(arc_list)}
    num = lambda v: None if v == "none" else float(v)
    if (out / "metrics.txt").exists():
        for line in (out / "metrics.txt").read_text().splitlines():
            k, *f = line.split()
            if k == "slack":
                res["slack"][(f[0], f[1])] = num(f[2])
            elif k == "clock_slack":
                res["clock_slack"][(f[0], f[1], f[2])] = num(f[3])
            elif k == "arc":
                res["arcs"][tuple(f[:5])] = num(f[5])
    if (out / "limits.rpt").exists():       # "max slew" / "max capacitance" sections
        section = None
        for line in (out / "limits.rpt").read_text().splitlines():
            if line in ("max slew", "max capacitance"):
                section = "slew" if line == "max slew" else "cap"
            elif line.startswith("Pin ") and section:
                res[section].append(line)
    worst = pathlib.Path(f"{out / 'limits.rpt'}.worst")
    if worst.exists():                      # "Pin ub3/X ^ (corner typ)" ... "Slack 0.00392"
        text = worst.read_text()
        pin, slack = re.search(r"^Pin (\S+)", text, re.M), re.search(r"^Slack\s+(\S+)", text, re.M)
        if pin and slack:
            res["cap_worst"] = (pin.group(1), float(slack.group(1)))
    return res


def misses(res: dict, corners) -> list:
    """What fails the block: a negative or missing worst slack at a corner,
    an arc of a dynamic cell that no path times, a max capacitance violated,
    STA itself failing. (Max slew is UNMET.md row 8: the HS outputs' fall at
    slow is slower than the library's own max_transition.)"""
    out = [f"sta failed (exit {res['rc']})"] if res["rc"] else []
    for c in corners:
        for kind in ("setup", "hold"):
            s = res["slack"].get((c, kind))
            if s is None or s < 0:
                out.append(f"{kind} slack at {c}: {s}")
    untimed = [" ".join(k) for k, s in sorted(res["arcs"].items()) if s is None]
    missing = res["arc_count"] * len(corners) - len(res["arcs"])
    if untimed or missing:
        out.append(f"untimed arcs ({len(untimed) + missing}): " + "; ".join(untimed[:6]))
    # judged on the worst pin's slack itself: OpenSTA's -violators list
    # leaves out an overshoot under about 1 fF (its fuzzy compare)
    pin, slack = res.get("cap_worst", (None, None))
    if slack is None or slack < 0:
        out.append(f"max capacitance at {pin}: slack {slack} pF; " + "; ".join(res["cap"][:6]))
    return out
