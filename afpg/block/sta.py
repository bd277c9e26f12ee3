"""OpenSTA on the routed block at every device corner of the block spec:
worst setup / hold slack per corner and per clock, and every Liberty arc of
every dynamic cell instance timed (a constraint or clock-to-X arc that no
path uses is a miss: single-cycle STA would pass it silently).

The SDC is the block's own (tests/cases/block/afpg_pipe.sdc), the netlist and
SPEF the flow's; each device corner takes the Liberty of the kit and of the
library at that corner, and the SPEF of the RC corner the spec pairs with it.

What sta.tcl writes is read strictly: metrics.txt must hold a slack line per
corner and kind, a clock_slack line per corner, kind and clock, an arc line
per arc and corner, the limit counts and slacks and its closing "end" line;
limits.rpt its "max slew" and "max capacitance" sections; the annotation
report its count of unannotated drivers. A line missing, or one that does not
read, is a problem the gate names (res["problems"]), never a zero.
"""
import os
import pathlib
import re
import shutil
import subprocess

from .. import netlist_v, tech
from ..charz import libread
from ..inputs import InputError, need

TCL = pathlib.Path(__file__).with_name("sta.tcl")
KIT_LIB = tech.STDCELL / "lib"
NO_LIMIT = 1e29          # OpenSTA's slack where no pin has the limit (1e30)


def arcs(netlist_cells: dict, lib: pathlib.Path) -> list:
    """(instance, pin, related pin, timing type) of every timing arc of every
    instance of a library cell; netlist_cells: instance -> master."""
    cells = {c.args[0]: c for c in libread.read(need(lib, "library Liberty")).find("cell")}
    library_cells = {m for m in netlist_cells.values() if m.startswith("afpg_")}
    if library_cells - set(cells):
        raise InputError(f"{lib}: no cell {', '.join(sorted(library_cells - set(cells)))}")
    out = set()
    for inst, master in sorted(netlist_cells.items()):
        if master not in cells:
            continue
        for pin in cells[master].find("pin"):
            for t in pin.find("timing"):
                out.add((inst, pin.args[0], t.attr("related_pin"), t.attr("timing_type")))
    if library_cells and not out:
        raise InputError(f"{lib}: no timing arc on any of {', '.join(sorted(library_cells))}")
    return sorted(out)


def run(netlist: pathlib.Path, spef_of: dict, sdc: pathlib.Path, release: pathlib.Path,
        corners: dict, netlist_cells: dict, top: str, out: pathlib.Path, clocks=None) -> dict:
    """corners: name -> Liberty corner (e.g. typ -> typ_1p20V_25C); spef_of:
    name -> SPEF file; clocks: the clocks the SDC must create (None: any).
    Returns {"slack": {(corner, kind): ns|None}, "clock_slack": {(corner,
    kind, clock): ns|None}, "clocks": [...], "arcs": {(corner, inst, pin,
    related, type): ns|None}, "arc_count": arcs per corner, "slew": [violating
    pins], "slew_count", "cap_worst": (pin, slack pF), "cap_count",
    "unannotated", "rc": sta exit code, "problems": [what was missing]}.
    A missing input is FileNotFoundError / InputError before STA starts."""
    lib_of = lambda lc: [KIT_LIB / f"sg13g2_stdcell_{lc}.lib", release / "lib" / f"afpg_stdcell_{lc}.lib"]
    for p in [netlist, sdc, *spef_of.values(), *(l for lc in corners.values() for l in lib_of(lc))]:
        need(p, "STA input")
    if shutil.which("sta") is None:
        raise FileNotFoundError("sta (OpenSTA) not found on PATH")
    arc_list = arcs(netlist_cells, lib_of(next(iter(corners.values())))[1])
    try:
        mod = netlist_v.read(netlist.read_text())[top]
    except KeyError:
        raise InputError(f"{netlist}: no module {top}") from None
    except netlist_v.NetlistError as e:
        raise InputError(f"{netlist}: {e}") from None
    # an output left open (CTS's clkload cells) drives no net: nothing to annotate
    connected = {f"{i.name}/{p}" for i in mod.instances for p, b in i.pins.items() if b is not None}
    out.mkdir(parents=True, exist_ok=True)
    files = {k: out / n for k, n in (("METRICS", "metrics.txt"), ("ARCS", "arcs.txt"),
                                     ("REPORT", "timing.rpt"), ("LIMITS", "limits.rpt"),
                                     ("ANNOTATION", "annotation.rpt"))}
    for p in files.values():                # a stale report must never pass a new run
        p.unlink(missing_ok=True)
    pathlib.Path(f"{files['LIMITS']}.violators").unlink(missing_ok=True)
    files["ARCS"].write_text("".join(" ".join(a) + "\n" for a in arc_list))
    env = dict(os.environ, **{k: str(p) for k, p in files.items()},
               NETLIST=str(netlist), SDC=str(sdc), TOP=top,
               CORNERS="\n".join(" ".join([c, str(spef_of[c])] + [str(p) for p in lib_of(lc)])
                                 for c, lc in corners.items()))
    with open(out / "sta.log", "w") as log:
        rc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], env=env,
                            stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    res = {"slack": {}, "clock_slack": {}, "clocks": [], "arcs": {}, "slew": [], "cap": [],
           "rc": rc, "arc_count": len(arc_list), "problems": [],
           "log": [l for l in (out / "sta.log").read_text(errors="replace").splitlines()
                   if l.startswith(("Error", "Warning"))]}
    if rc and not res["log"]:               # cut short without a word: its last line
        res["log"] = (out / "sta.log").read_text(errors="replace").splitlines()[-1:] or ["(empty)"]
    read_metrics(files["METRICS"], res, list(corners), clocks, arc_list)
    read_limits(files["LIMITS"], res)
    read_annotation(files["ANNOTATION"], res)
    res["unannotated"] = [d for d in res.get("unannotated_drivers", []) if d in connected]
    return res


# key -> number of fields after it (None: any number of names)
FIELDS = {"corners": None, "clocks": None, "slack": 3, "clock_slack": 4, "arc": 6,
          "max_slew_violations": 1, "max_slew_slack": 1, "max_capacitance_violations": 1,
          "max_capacitance_slack": 1, "end": 0}


def read_metrics(path: pathlib.Path, res: dict, corners: list, clocks, arc_list) -> None:
    problems, seen = res["problems"], {}
    if not path.is_file():
        problems.append(f"{path.name} missing (STA stopped before it started)")
        return
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        k, *f = line.split() or [""]
        try:
            if k not in FIELDS or (FIELDS[k] is not None and len(f) != FIELDS[k]):
                raise ValueError
            v = None if not f or f[-1] == "none" else float(f[-1]) if FIELDS[k] else None
        except ValueError:
            problems.append(f"{path.name} line {n}: cannot read {line[:60]!r}")
            continue
        seen[k] = f
        if k == "slack":
            res["slack"][(f[0], f[1])] = v
        elif k == "clock_slack":
            res["clock_slack"][(f[0], f[1], f[2])] = v
        elif k == "arc":
            res["arcs"][tuple(f[:5])] = v
        elif k == "clocks":
            res["clocks"] = f
        elif k in ("max_slew_violations", "max_capacitance_violations"):
            res["slew_count" if "slew" in k else "cap_count"] = int(v)
        elif k in ("max_slew_slack", "max_capacitance_slack"):
            res["slew_slack" if "slew" in k else "cap_slack"] = v
    if "end" not in seen:
        problems.append(f"{path.name}: no end line (STA cut short; see sta.log)")
    if seen.get("corners") != corners:
        problems.append(f"{path.name}: corners {seen.get('corners')}, asked for {corners}")
    if not res["clocks"] or (clocks is not None and sorted(res["clocks"]) != sorted(clocks)):
        problems.append(f"{path.name}: clocks {res['clocks']}, the spec has {sorted(clocks or [])}")
    lacking = [f"slack {c} {k}" for c in corners for k in ("setup", "hold")
               if (c, k) not in res["slack"]]
    lacking += [f"clock_slack {c} {k} {clk}" for c in corners for k in ("setup", "hold")
                for clk in res["clocks"] if (c, k, clk) not in res["clock_slack"]]
    lacking += [f"arc {c} {' '.join(a)}" for c in corners for a in arc_list
                if (c, *a) not in res["arcs"]]
    lacking += [k for k in FIELDS if k.startswith("max_") and k not in seen]
    if lacking:
        problems.append(f"{path.name}: {len(lacking)} lines missing: " + "; ".join(lacking[:4]))


# report_check_types -verbose, line by line: a section header, a pin, its
# limit and value, a rule, its slack
CHECK_LINES = [re.compile(r) for r in (
    r"(max slew|max capacitance)$", r"Pin (\S+)( [\^v])?( \(corner \S+\))?$",
    r"(max slew|slew|max capacitance|capacitance)\s+-?[\d.]+$", r"-+$",
    r"Slack\s+-?[\d.]+ \((MET|VIOLATED)\)$", r"$")]


def read_checks(path: pathlib.Path, res: dict) -> dict:
    """Section -> [Pin lines] of a report_check_types report; a line of no
    known form, or a pin without its slack, is a problem named."""
    sections, section, slacks = {}, None, {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        kind = next((k for k, r in enumerate(CHECK_LINES) if r.match(line)), None)
        if kind is None or (kind in (1, 4) and section is None):
            res["problems"].append(f"{path.name} line {n}: cannot read {line[:60]!r}")
        elif kind == 0:
            section = line
            sections.setdefault(section, [])
        elif kind == 1:
            sections[section].append(line)
        elif kind == 4:
            slacks[section] = slacks.get(section, 0) + 1
    for s, pins in sections.items():
        if len(pins) != slacks.get(s, 0):
            res["problems"].append(f"{path.name}: '{s}' lists {len(pins)} pins, {slacks.get(s, 0)} slacks")
    return sections


def read_limits(path: pathlib.Path, res: dict) -> None:
    """The nearest pin to each limit (limits.rpt, sections met or not) and
    every violator (limits.rpt.violators, empty when none violates)."""
    if not path.is_file():
        res["problems"].append(f"{path.name} missing")
        return
    sections = read_checks(path, res)
    for s in ("max slew", "max capacitance"):
        if not sections.get(s):
            res["problems"].append(f"{path.name}: no '{s}' section with a pin")
    pin = sections.get("max capacitance", [""])[0].split()
    res["cap_worst"] = (pin[1] if len(pin) > 1 else None, res.get("cap_slack"))
    violators = pathlib.Path(f"{path}.violators")
    if not violators.is_file():
        res["problems"].append(f"{violators.name} missing")
        return
    sections = read_checks(violators, res)
    res["slew"], res["cap"] = sections.get("max slew", []), sections.get("max capacitance", [])
    if res.get("slew_count") is not None and len(res["slew"]) != res["slew_count"]:
        res["problems"].append(f"{violators.name}: lists {len(res['slew'])} max slew violations, "
                               f"metrics.txt counts {res['slew_count']}")


def read_annotation(path: pathlib.Path, res: dict) -> None:
    """Drivers whose net has no parasitics: "Found N unannotated drivers.",
    the N drivers, then "Found M partially unannotated drivers." (M must be 0)."""
    lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
    heads = [(i, re.match(r"Found (\d+) (partially )?unannotated drivers\.$", l)) for i, l in enumerate(lines)]
    heads = [(i, int(m.group(1)), bool(m.group(2))) for i, m in heads if m]
    if [h[2] for h in heads] != [False, True]:
        res["problems"].append(f"{path.name}: no 'Found N unannotated drivers' and "
                               "'Found M partially unannotated drivers' lines")
        return
    (i, n, _), (j, partial, _) = heads
    drivers = [l.strip() for l in lines[i + 1:j] if l.strip()]
    if len(drivers) != n:
        res["problems"].append(f"{path.name}: {n} unannotated drivers, {len(drivers)} listed")
    res["unannotated_drivers"] = drivers
    if partial:
        res["problems"].append(f"{path.name}: {partial} partially unannotated drivers")


def least(values):
    """The least of the numbers among values (None stands for no path), or
    None when there is none."""
    numbers = [v for v in values if v is not None]
    return min(numbers) if numbers else None


def misses(res: dict, corners) -> list:
    """What fails the block: a report line missing, a negative slack of a
    clock at a corner (each named by corner, kind and clock), a corner's
    worst slack missing or not the least of its clocks' (a path in no clock's
    group), an arc of a dynamic cell that no path times, a max capacitance
    violated, a net without parasitics, STA itself failing.
    A clock with no path of a kind (PH12 and PH34 capture no setup check) is
    no miss here: every arc of every dynamic cell must have a path, so a
    clock that times nothing it should shows as untimed arcs.
    (Max slew is UNMET.md row 8: the HS outputs' fall at slow is slower than
    the library's own max_transition; its count must still be read.)"""
    out = [f"sta failed (exit {res['rc']}; see sta.log: {'; '.join(res['log'][:2])})"] if res["rc"] else []
    # a warning is a line of the inputs OpenSTA did not apply (an SDC object not found, ...)
    out += [f"sta.log: {l}" for l in res["log"] if l.startswith("Warning")][:6]
    out += [f"sta: {p}" for p in res["problems"]]
    for c in corners:
        for kind in ("setup", "hold"):
            s = res["slack"].get((c, kind))
            of_clock = {clk: v for (cc, k, clk), v in res["clock_slack"].items() if (cc, k) == (c, kind)}
            if s is None:
                out.append(f"{kind} slack at {c}: no path")
            elif s != least(of_clock.values()):
                out.append(f"{kind} slack at {c}: {s} ns, the least of its clocks' is "
                           f"{least(of_clock.values())} ns")
            out += [f"{kind} slack at {c}, clock {clk}: {v} ns"
                    for clk, v in of_clock.items() if v is not None and v < 0]
    untimed = [" ".join(k) for k, s in sorted(res["arcs"].items()) if s is None]
    missing = res["arc_count"] * len(corners) - len(res["arcs"])
    if untimed or missing:
        out.append(f"untimed arcs ({len(untimed) + missing}): " + "; ".join(untimed[:6]))
    # judged on the worst pin's slack itself: OpenSTA's -violators list
    # leaves out an overshoot under about 1 fF (its fuzzy compare)
    pin, slack = res.get("cap_worst", (None, None))
    if slack is None or slack < 0 or slack >= NO_LIMIT:
        out.append(f"max capacitance at {pin}: slack {slack} pF; " + "; ".join(res["cap"][:6]))
    if res.get("unannotated"):
        out.append(f"nets without parasitics ({len(res['unannotated'])} drivers, annotation.rpt): "
                   + ", ".join(res["unannotated"][:6]))
    return out
