"""reports/conventional.md held to the Liberty files and the Fig. 8 records,
apart from afpg.conventional_report.

Per conventional cell: its clocking sentence to the library's clock
definitions (afpg.topology), its phase width to its spec and its hold window
(end of evaluation to the next precharge) to the four-phase clock of
afpg.audit.deck; each table figure to the largest entry of the Liberty table
its column heading names (own reader, afpg.report_audit.liberty), a row for
every pin with constraint tables at every corner, a column for every such
table; the advice to the rise-hold figures: a pin whose figure passes the gap
at a corner may not rise while X is held, and the stated distance to the end
of the hold window is the largest over their figures. The Fig. 8 table to
build/sharing/<corner>.json, read here as plain JSON.
"""
import pathlib
import re

from .. import tech
from ..audit.deck import GAP, Timing, arc_clocks
from ..charz.constraints import GLITCH
from ..charz.sharing import FAMILIES
from ..inputs import InputError, read_json
from ..liberty import cell_lib_path
from ..spec import LIBRARY
from ..topology import CLOCK_ACTIVE
from .liberty import constraint_tables
from .markdown import states, tables

BUILD = pathlib.Path("build")
SECTION = re.compile(r"^### (\S+) \(type (\d)\)$")
COLUMN = re.compile(r"^(rise|fall): (setup to|hold after) (\w+) (rising|falling)$")
CLOCKING = re.compile(r"Precharges in T(\d) \((\w+) low\), evaluates in T(\d) \((\w+) high\), "
                      r"holds X in T(\d) and T(\d)\. Stated phase width ([\d.]+) ns, ([\d.]+) ns "
                      r"apart; the hold window \(end of evaluation to the next precharge\) is "
                      r"([\d.]+) ns\. Largest figure of each Liberty table, ns:")
BOUND = re.compile(r"^- (.+?): may not rise while X is held \(their hold figures end at most "
                   r"(\S+) ns before the hold window does\)")
FREE = re.compile(r"^- (.+?) \(next to the foot[^)]*\): its hold figure is within the (\S+) ns gap")


def column_key(heading: str):
    """(timing_type, constraint, related pin) a column heading names, or None."""
    m = COLUMN.match(heading)
    if not m:
        return None
    edge, kind, clock, sense = m.groups()
    return (f"{'setup' if kind == 'setup to' else 'hold'}_{sense}", f"{edge}_constraint", clock)


def hold_window(spec) -> float:
    pre, ev = arc_clocks(spec)
    t = Timing(spec.phase_ns)
    return t.active_span(pre, 1)[0] - t.active_span(ev, 0)[1]


def audit(text: str, name: str = "reports/conventional.md", build=BUILD) -> list:
    """Where `text` (the conventional report) does not state its sources."""
    lines = text.splitlines()
    heads = [(i, SECTION.match(x)) for i, x in enumerate(lines) if SECTION.match(x)]
    cells = {s.name: s for s in LIBRARY if s.version == "c4"}
    out = [f"{name}: no section of {c}" for c in cells if c not in {m.group(1) for _, m in heads}]
    for i, m in heads:
        end = next((j for j in range(i + 1, len(lines)) if lines[j].startswith("#")), len(lines))
        spec = cells.get(m.group(1))
        if spec is None or int(m.group(2)) != spec.gate_type:
            out.append(f"{name}:{i + 1}: {m.group(0)!r} is no conventional cell of the library")
            continue
        out += section(spec, lines[i:end], i, name, build)
    return out + sharing(lines, name, build)


def section(spec, lines: list, first: int, name: str, build) -> list:
    where = f"{name}:{first + 1}: {spec.name}"
    pre, ev = arc_clocks(spec)
    m = CLOCKING.search(" ".join(lines))
    if not m:
        return [f"{where}: no clocking sentence"]
    tp, p, te, e, h1, h2, width, gap, window = m.groups()
    span = hold_window(spec)
    t_pre, t_ev = min(CLOCK_ACTIVE[pre][1]), min(CLOCK_ACTIVE[ev][1])
    held = {t_ev % 4 + 1, (t_ev + 1) % 4 + 1}
    out = []
    if (p, e, int(tp), int(te), {int(h1), int(h2)}) != (pre, ev, t_pre, t_ev, held):
        out.append(f"{where}: clocking T{tp} {p} / T{te} {e} / T{h1},T{h2}; the library's: "
                   f"T{t_pre} {pre} / T{t_ev} {ev} / T{sorted(held)}")
    for what, said, value in (("phase width", width, spec.phase_ns), ("gap", gap, GAP),
                              ("hold window", window, span)):
        if not states(said, value):
            out.append(f"{where}: {what} {said}, its source gives {value:.4g}")
    found = tables(lines)
    if len(found) != 1:
        return out + [f"{where}: {len(found)} tables, not one"]
    at, head, rows = found[0]
    keys = [column_key(h) for h in head[2:]]
    if head[:2] != ["corner", "pin"] or None in keys:
        return out + [f"{name}:{first + at}: columns {head} do not each name a Liberty table"]
    libs = {c: constraint_tables(cell_lib_path(spec.name, c, build), spec.name) for c in tech.CORNERS}
    hold_key = ("hold_falling", "rise_constraint", ev)
    holds, seen = {}, set()
    for n, row in rows:
        n += first
        tabs = libs.get(row[0], {}).get(row[1]) if len(row) == len(head) else None
        if tabs is None or tuple(row[:2]) in seen:
            out.append(f"{name}:{n}: not one whole row of a pin and corner of the Liberty: {row}")
            continue
        seen.add(tuple(row[:2]))
        if set(keys) != set(tabs):
            out.append(f"{name}:{n}: columns {sorted(keys)}, the Liberty's tables {sorted(tabs)}")
        for key, said in zip(keys, row[2:]):
            if key in tabs and not states(said, max(tabs[key])):
                out.append(f"{name}:{n}: {row[0]} {row[1]} {key}: {said}, its table's largest "
                           f"entry is {max(tabs[key]):.4g} (least {min(tabs[key]):.4g})")
        if hold_key in tabs:
            holds.setdefault(row[1], []).append(max(tabs[hold_key]))
    out += [f"{where}: no row of {p} at {c}" for c, pins in libs.items() for p in pins
            if (c, p) not in seen]
    return out + advice(lines, holds, span, where)


def pins(said: str) -> set:
    return set() if said == "none" else {p.strip() for p in said.split(",")}


def advice(lines: list, holds: dict, window: float, where: str) -> list:
    """The bound pins (a rise-hold figure past the gap at some corner), the
    largest distance of their figures from the window's end, the free rest."""
    bound = {p for p, hs in holds.items() if max(hs) > GAP}
    late = max((window - h for p in bound for h in holds[p]), default=0)
    b = [BOUND.match(x) for x in lines if BOUND.match(x)]
    f = [FREE.match(x) for x in lines if FREE.match(x)]
    out = []
    if len(b) != 1 or pins(b[0].group(1)) != bound or not states(b[0].group(2), late):
        out.append(f"{where}: the hold advice must name {sorted(bound) or 'none'} "
                   f"ending at most {late:.2f} ns before the window: {[x.group(0) for x in b]}")
    free = set(holds) - bound
    if len(f) != (1 if free else 0) or (f and (pins(f[0].group(1)) != free
                                               or not states(f[0].group(2), GAP))):
        out.append(f"{where}: the pins free to rise while X is held are {sorted(free)}: "
                   f"{[x.group(0) for x in f]}")
    return out


def sharing(lines: list, name: str, build) -> list:
    found = [t for t in tables(lines) if t[1][:2] == ["corner", "family"]]
    if len(found) != 1:
        return [f"{name}: {len(found)} Fig. 8 tables, not one"]
    at, head, rows = found[0]
    m = re.fullmatch(r"([\d.]+) VDD V", head[-1]) if len(head) == 5 else None
    if not m or not states(m.group(1), GLITCH):
        return [f"{name}:{at}: Fig. 8 columns {head}"]
    names = {v: k for k, v in FAMILIES.items()}
    want = {}
    for corner in tech.CORNERS:
        rec = read_json(build / "sharing" / f"{corner}.json", "python3 -m afpg.charz.sharing")
        for fam in FAMILIES:
            r = rec.get(fam) if isinstance(rec.get(fam), dict) else {}
            try:
                want[(corner, fam)] = [float(r["x_after_eval"]), float(r["x_held"]),
                                       GLITCH * float(r["vdd"])]
            except (KeyError, TypeError, ValueError):
                raise InputError(f"{build}/sharing/{corner}.json: family {fam} lacks a figure") from None
    out, seen = [], set()
    for n, row in rows:
        key = (row[0], names.get(row[1]))
        if len(row) != 5 or key not in want or key in seen:
            out.append(f"{name}:{n}: not one whole Fig. 8 row of a corner and family: {row}")
            continue
        seen.add(key)
        if not all(states(s, v) for s, v in zip(row[2:], want[key])):
            out.append(f"{name}:{n}: {row}, build/sharing gives {[round(v, 4) for v in want[key]]}")
    return out + [f"{name}: no Fig. 8 row of {k}" for k in want if k not in seen]
