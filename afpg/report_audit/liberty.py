"""The constraint tables of one cell of a Liberty file, read here rather than
by afpg.charz.libread, so the conventional report's audit shares no reader
with the code that wrote the report: groups found by brace matching, each
timing group's related_pin and timing_type, and its rise_constraint and
fall_constraint values, in ns by the library's time_unit."""
import re

from ..inputs import InputError, need

COMMENT = re.compile(r"/\*.*?\*/", re.S)
HEAD = re.compile(r'(\w+)\s*\(\s*"?([^()"]*?)"?\s*\)\s*\{|[{}]')
UNIT = {"ns": 1.0, "ps": 1e-3}


def groups(body: str, kind: str, source) -> list:
    """(argument, text) of each `kind (argument) { ... }` directly in `body`."""
    out, depth, start = [], 0, None
    for m in HEAD.finditer(body):
        if m.group(0) == "}":
            depth -= 1
            if depth < 0:
                raise InputError(f"{source}: a '}}' closes no group")
            if depth == 0 and start:
                out.append((start[0], body[start[1]:m.start()]))
                start = None
            continue
        if depth == 0 and m.group(1) == kind:
            start = (m.group(2).strip(), m.end())
        depth += 1
    if depth:
        raise InputError(f"{source}: {depth} group(s) never closed (a truncated file?)")
    return out


def own(body: str) -> str:
    """`body` without its nested groups: the attributes it holds itself."""
    out, depth, last = [], 0, 0
    for m in HEAD.finditer(body):
        if m.group(0) == "}":
            depth -= 1
            if depth == 0:
                last = m.end()
            continue
        if depth == 0:
            out.append(body[last:m.start()])
        depth += 1
    return "".join(out) + (body[last:] if depth == 0 else "")


def attribute(body: str, name: str):
    m = re.search(rf'(?:^|[;\s]){name}\s*:\s*"?([^";]*?)"?\s*;', own(body))
    return m.group(1).strip() if m else None


def values(body: str, source) -> list:
    m = re.search(r"\bvalues\s*\((.*?)\)\s*;", body, re.S)
    rows = re.findall(r'"([^"]*)"', m.group(1)) if m else []
    try:
        out = [float(v) for r in rows for v in r.split(",")]
    except ValueError:
        raise InputError(f"{source}: a values entry is not a number") from None
    if not out:
        raise InputError(f"{source}: a table without values")
    return out


def constraint_tables(path, cell: str) -> dict:
    """pin -> {(timing_type, constraint, related_pin): [entries, ns]} of the
    setup and hold groups of `cell` in the Liberty at `path`."""
    text = COMMENT.sub("", need(path).read_text())
    libs = groups(text, "library", path)
    if len(libs) != 1:
        raise InputError(f"{path}: {len(libs)} library groups, not one")
    unit = re.fullmatch(r"1(ns|ps)", attribute(libs[0][1], "time_unit") or "")
    if not unit:
        raise InputError(f"{path}: no time_unit of 1ns or 1ps")
    cells = [b for a, b in groups(libs[0][1], "cell", path) if a == cell]
    if len(cells) != 1:
        raise InputError(f"{path}: {len(cells)} cell groups {cell}, not one")
    out = {}
    for pin, body in groups(cells[0], "pin", path):
        for timing in (b for _, b in groups(body, "timing", path)):
            kind, related = attribute(timing, "timing_type"), attribute(timing, "related_pin")
            if not kind or not kind.startswith(("setup_", "hold_")):
                continue
            for c in ("rise_constraint", "fall_constraint"):
                for _, tab in groups(timing, c, path):
                    where = f"{path}: {cell} pin {pin} {kind} {c}"
                    out.setdefault(pin, {})[(kind, c, related)] = \
                        [v * UNIT[unit.group(1)] for v in values(tab, where)]
    return out
