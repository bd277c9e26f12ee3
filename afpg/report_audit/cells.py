"""reports/cells.md held to the layouts, apart from afpg.report.

Each cell's width and area to the SIZE of its LEF macro (afpg.lef's text, the
LEF the flow writes and afpg.signoff.lefcheck holds to the GDS), its inputs
to that macro's A<n> pins, its devices to its schematic (afpg.cdl, which LVS
holds to the layout), its phase to its spec and its period to the four-phase
clock of afpg.audit.deck. Its static equivalent must be the kit's least chain
of sg13g2_nand4_1 (ceil(n/4) of them, their outputs OR-ed by the kit OR of as
many inputs), at the areas the kit LEF's MACRO blocks state in their SIZE
lines. The target lines: every cell of the depth named, its figures, and the
verdict they give. The header's phase gap is held to the audit deck's and its
largest load to the characterization grid's (the Liberty's index, which the
Liberty checks hold).
"""
import collections
import re

from .. import tech
from ..audit.deck import GAP, Timing
from ..cdl import cdl_text
from ..charz.grid import LOADS
from ..inputs import InputError, need
from ..lef import macro_text
from ..spec import LIBRARY
from ..topology import build
from .markdown import states, tables

MACRO = re.compile(r"^MACRO (\S+)\s*\n(.*?)^END \1\s*$", re.M | re.S)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
NAND4 = "sg13g2_nand4_1"
COLUMNS = ("cell", "width um", "area um2", "devices", "phase ns", "period ns", "um2/input",
           "static equivalent", "its um2", "its um2/input")
TARGET = re.compile(r"^Target: a NAND(\d+) at or below its static chain's area per input\.$")
VERDICT = re.compile(r"^- (\S+): (\S+) um2/input against (\S+): (met|NOT met \(UNMET\.md\))$")


def macros(text: str, source) -> dict:
    """MACRO name -> (its LEF text, (width, height) um) of its one SIZE line."""
    out = {}
    for name, body in MACRO.findall(text):
        sizes = SIZE.findall(body)
        if len(sizes) != 1:
            raise InputError(f"{source}: MACRO {name} has {len(sizes)} SIZE lines, not one")
        try:
            out[name] = (body, (float(sizes[0][0]), float(sizes[0][1])))
        except ValueError:
            raise InputError(f"{source}: MACRO {name}: SIZE {sizes[0]} is not two numbers") from None
    return out


def kit_chain(inputs: int) -> collections.Counter:
    k = -(-inputs // 4)
    return collections.Counter({NAND4: k, **({f"sg13g2_or{k}_1": 1} if k > 1 else {})})


def stated_chain(text: str) -> collections.Counter:
    parts = [re.fullmatch(r"(\S+)(?: x (\d+))?", p.strip()) for p in text.split("+")]
    if not all(parts):
        return None
    out = collections.Counter()
    for m in parts:
        out[m.group(1)] += int(m.group(2) or 1)
    return out


def truth() -> dict:
    """cell -> the figures its row must state, from its LEF macro and
    schematic and the kit LEF."""
    kit = {m: size for m, (_, size) in macros(need(tech.KIT_LEF).read_text(), tech.KIT_LEF).items()}
    out = {}
    for s in LIBRARY:
        body, (w, h) = macros(macro_text(s), f"afpg.lef {s.name}")[s.name]
        n = len(set(re.findall(r"^\s*PIN (A\d+)\s*$", body, re.M)))
        if n == 0:
            raise InputError(f"afpg.lef {s.name}: no A<n> input pin")
        lines = cdl_text(build(s)).split(".ENDS")[0].splitlines()
        devices = sum(1 for x in lines if x.strip() and not x.startswith(("*", ".SUBCKT")))
        chain = kit_chain(n)
        lost = [c for c in chain if c not in kit]
        if lost:
            raise InputError(f"{tech.KIT_LEF}: no MACRO {', '.join(lost)}")
        chain_area = sum(kit[c][0] * kit[c][1] * m for c, m in chain.items())
        out[s.name] = {"width um": w, "area um2": w * h, "devices": devices,
                       "phase ns": s.phase_ns, "period ns": Timing(s.phase_ns).period,
                       "um2/input": w * h / n, "static equivalent": chain, "its um2": chain_area,
                       "its um2/input": chain_area / n, "inputs": n}
    return out


def audit(text: str, name: str = "reports/cells.md") -> list:
    """Where `text` (the cell report) does not state its sources: one line
    each, empty when every figure holds."""
    want = truth()
    lines = text.splitlines()
    found = [t for t in tables(lines) if t[1] and t[1][0] == "cell"]
    if len(found) != 1:
        return [f"{name}: {len(found)} tables headed 'cell', not one"]
    at, head, rows = found[0]
    if tuple(head) != COLUMNS:
        return [f"{name}:{at}: columns {head}, not {list(COLUMNS)}"]
    out, seen = [], set()
    for n, row in rows:
        r = dict(zip(head, row))
        if len(row) != len(head) or r["cell"] not in want or r["cell"] in seen:
            out.append(f"{name}:{n}: not one whole row of a library cell: {row}")
            continue
        seen.add(r["cell"])
        w = want[r["cell"]]
        if stated_chain(r["static equivalent"]) != w["static equivalent"]:
            out.append(f"{name}:{n}: {r['cell']}: static equivalent {r['static equivalent']!r}, "
                       f"the kit's least chain is {dict(w['static equivalent'])}")
        for col in COLUMNS[1:]:
            if col != "static equivalent" and not states(r[col], w[col]):
                out.append(f"{name}:{n}: {r['cell']}: {col} {r[col]}, its source gives {w[col]:.4g}")
    out += [f"{name}: no row of {c}" for c in want if c not in seen]
    return out + header(lines, name) + target(lines, want, name)


def header(lines: list, name: str) -> list:
    text = " ".join(lines)
    out = []
    for what, pattern, value in (("phase gap", r"phases ([\d.]+) ns apart", GAP),
                                 ("largest load", r"largest Liberty load ([\d.]+) fF", max(LOADS) * 1000)):
        m = re.search(pattern, text)
        if not m or not states(m.group(1), value):
            out.append(f"{name}: the {what} is not stated as {value:g}")
    return out


def target(lines: list, want: dict, name: str) -> list:
    at = [i for i, x in enumerate(lines) if TARGET.match(x)]
    if len(at) != 1:
        return [f"{name}: {len(at)} target lines, not one"]
    depth = int(TARGET.match(lines[at[0]]).group(1))
    if depth != max(s.depth for s in LIBRARY):
        return [f"{name}:{at[0] + 1}: the target names NAND{depth}, not the library's deepest cell"]
    out, seen = [], set()
    for i in range(at[0] + 1, len(lines)):
        m = VERDICT.match(lines[i])
        if not m:
            break
        cell, mine, kits, said = m.groups()
        w = want.get(cell)
        if w is None or w["inputs"] != depth or cell in seen:
            out.append(f"{name}:{i + 1}: {cell} is not a NAND{depth} of the library stated once")
            continue
        seen.add(cell)
        met = w["um2/input"] <= w["its um2/input"]
        if not states(mine, w["um2/input"]) or not states(kits, w["its um2/input"]) \
                or (said == "met") != met:
            out.append(f"{name}:{i + 1}: {cell}: '{mine} against {kits}: {said}', its sources give "
                       f"{w['um2/input']:.4g} against {w['its um2/input']:.4g}: "
                       f"{'met' if met else 'not met'}")
    lost = [c for c, w in want.items() if w["inputs"] == depth and c not in seen]
    return out + [f"{name}: no target line of {c}" for c in lost]
