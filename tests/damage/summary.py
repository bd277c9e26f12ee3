"""One table of the damage reports of every cell: case x cell -> the gates
that caught the damage ("passes" for a case that must pass), then the
reasons the first cell's gates gave.

    python3 -m tests.damage.summary      -> build/damage/summary.md
"""
import pathlib

from afpg.inputs import InputError, need
from afpg.spec import LIBRARY

SHORT = {"lvs:ports": "ports", "lvs:klayout": "KLayout", "lvs:netgen": "Netgen", "drc": "DRC",
         "lefcheck": "LEF check", "functional": "sim", "arccheck": "arc check"}


def read(cell: str) -> list:
    """The rows of a cell's report; a report that is missing, empty, lacks
    its verdict line or holds a line that is no row is an InputError."""
    path = need(pathlib.Path("build") / cell / "damage" / "report.txt", f"python3 -m tests.damage {cell}")
    rows = []
    lines = path.read_text().splitlines()
    for n, line in enumerate(lines[2:], 3):
        if line.startswith("verdict:"):
            return rows
        parts = line.split(None, 5)
        if len(parts) < 5 or parts[4] not in ("yes", "NO", "-", "MISS") or parts[1] not in SHORT:
            raise InputError(f"{path}:{n}: not a report row: {line!r}")
        name, gate, want, got, met, *why = parts
        rows.append((name, gate, want, got, met, why[0] if why else ""))
    raise InputError(f"{path}: no verdict line (truncated)")


def main() -> int:
    cells = [s.name for s in LIBRARY]
    reports = {c: read(c) for c in cells}
    order = list(dict.fromkeys(r[0] for c in cells for r in reports[c]))
    head = "| case | " + " | ".join(c.replace("afpg_", "") for c in cells) + " | reason (" + \
        cells[0].replace("afpg_", "") + ") |"
    lines = [head, "|" + "---|" * (len(cells) + 2)]
    for case in order:
        entries, reason = [], ""
        for c in cells:
            rows = [r for r in reports[c] if r[0] == case]
            if not rows:
                entries.append("n/a")
                continue
            if any(r[4] == "MISS" for r in rows):
                entries.append("known miss (UNMET.md)")
                continue
            judged = [r for r in rows if r[4] != "-"]
            if any(r[4] == "NO" for r in judged):
                entries.append("**MISSED**")
                continue
            expects_fail = [r for r in judged if r[2] == "FAIL"]
            entries.append(", ".join(SHORT[r[1]] for r in expects_fail) if expects_fail else "passes")
            if c == cells[0]:
                reason = "; ".join(f"{SHORT[r[1]]}: {r[5][:90]}" for r in expects_fail)
        lines.append(f"| {case} | " + " | ".join(entries) + f" | {reason} |")
    out = pathlib.Path("build") / "damage" / "summary.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    from afpg.cli import run
    run(lambda argv: main())
