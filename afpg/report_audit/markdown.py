"""A report's Markdown read back as its reader would: tables by their header
row, and whether a printed figure states the figure of its source."""
import re

ROW = re.compile(r"^\|(.*)\|\s*$")
RULE = re.compile(r"^\|(\s*:?-+:?\s*\|)+\s*$")
FIGURE = re.compile(r"-?\d+(?:\.(\d+))?")


def states(printed: str, value: float) -> bool:
    """True when `printed` is `value` rounded to the places it shows: within
    half a unit of its last place (a rounding tie either way)."""
    m = FIGURE.fullmatch(printed.strip())
    if not m:
        return False
    places = len(m.group(1) or "")
    return abs(float(printed) - value) <= 0.5 * 10 ** -places + 1e-9


def tables(lines: list) -> list:
    """Each table as (line number of its header, header cells, rows), a row
    being (line number, cells); numbers count from 1. A header must be
    followed by its rule line."""
    out, i = [], 0
    while i < len(lines):
        if ROW.match(lines[i]) and i + 1 < len(lines) and RULE.match(lines[i + 1]):
            head, rows, j = cells(lines[i]), [], i + 2
            while j < len(lines) and ROW.match(lines[j]):
                rows.append((j + 1, cells(lines[j])))
                j += 1
            out.append((i + 1, head, rows))
            i = j
        else:
            i += 1
    return out


def cells(line: str) -> list:
    return [c.strip() for c in ROW.match(line).group(1).split("|")]
