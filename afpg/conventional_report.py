"""reports/conventional.md: under which input timing the conventional
four-phase reference cells work, read from their Liberty views, and the
paper's Fig. 8 figure (afpg.charz.sharing) beside the HS-PDCMOS gate's.

    python3 -m afpg.conventional_report --out build/report/conventional.md
    (make report copies it to reports/)
    python3 -m afpg.conventional_report --check reports/conventional.md
    (the committed copy against a fresh one made in memory, afpg.report)
Either way afpg.report_audit.conventional first holds each figure to the
Liberty tables and the Fig. 8 records, with a Liberty reader of its own.
"""
import pathlib

from . import tech
from .charz import libread
from .charz.constraints import GLITCH
from .charz.grid import GAP, phases
from .charz import sharing
from .charz.sharing import FAMILIES
from .charz.stimulus import phase_roles
from .inputs import InputError, need
from .liberty import cell_lib_path
from .report import write_or_check
from .report_audit import conventional as conventional_audit
from .spec import LIBRARY, parse_name
from .topology import build, clocks

BUILD = pathlib.Path("build")
# Liberty (timing_type, constraint) -> column heading
COLUMNS = (("setup_rising", "rise_constraint", "rise: setup to {ev} rising"),
           ("setup_rising", "fall_constraint", "fall: setup to {ev} rising"),
           ("hold_rising", "fall_constraint", "fall: hold after {ev} rising"),
           ("hold_falling", "rise_constraint", "rise: hold after {ev} falling"))


def windows(cell: str, corner: str) -> dict:
    """pin -> (timing_type, constraint) -> largest figure of its table (ns);
    a table of COLUMNS missing from the Liberty is an InputError naming it."""
    path = need(cell_lib_path(cell, corner, BUILD), f"python3 -m afpg.liberty {cell} --corner {corner}")
    lib = libread.read(path)
    c = lib.one("cell", cell)
    out = {}
    for a in build(parse_name(cell)).inputs:
        tabs = libread.constraint_tables(c, a, lib)
        lost = [f"{tt} {k}" for tt, k, _ in COLUMNS if (tt, k) not in tabs]
        if lost:
            raise InputError(f"{path}: pin {a} of {cell} has no {', '.join(lost)} table")
        out[a] = {k: libread.table_max(tab) for k, (_, tab) in tabs.items()}
    return out


def sharing_results(corner: str) -> dict:
    """build/sharing/<corner>.json, every family holding each figure as a number."""
    return sharing.read(BUILD / "sharing" / f"{corner}.json", corner)


def cell_section(spec) -> list:
    ck = clocks(spec)
    pre, ev = ck["pre_n"], ck["eval"]
    r = phase_roles(spec.gate_type)
    window = phases(spec).hold_length
    L = [f"### {spec.name} (type {spec.gate_type})", "",
         f"Precharges in T{r['pre']} ({pre} low), evaluates in T{r['eval']} ({ev} high), "
         f"holds X in T{r['hold_window'][0]} and T{r['hold_window'][1]}. "
         f"Stated phase width {spec.phase_ns:.1f} ns, {GAP:g} ns apart; "
         f"the hold window (end of evaluation to the next precharge) is "
         f"{window:.1f} ns. Largest figure of each Liberty table, ns:", "",
         "| corner | pin | " + " | ".join(h.format(ev=ev) for _, _, h in COLUMNS) + " |",
         "|---|---|" + "---|" * len(COLUMNS)]
    free, bound, late = set(), set(), []
    for corner in tech.CORNERS:
        win = windows(spec.name, corner)
        for a, w in win.items():
            L.append(f"| {corner} | {a} | " + " | ".join(f"{w[(tt, c)]:.3f}" for tt, c, _ in COLUMNS) + " |")
            hold = w[("hold_falling", "rise_constraint")]
            (free if hold <= GAP else bound).add(a)
            if hold > GAP:
                late.append(window - hold)
    bound = sorted(bound)
    free = sorted(free - set(bound))
    L += ["", f"- Every input must settle, as the table says, before {ev} rises, and "
          f"change only while the cell precharges ({pre} low): a rise just before "
          f"evaluation joins tree nodes the precharge did not reach to X (the paper's Fig. 7/8).",
          f"- {', '.join(bound) or 'none'}: may not rise while X is held (their hold "
          f"figures end at most {max(late, default=0):.2f} ns before the hold window does); "
          f"a gate that precharges during this cell's hold must not drive them."]
    if free:
        L.append(f"- {', '.join(free)} (next to the foot, only the foot node below it): "
                 f"its hold figure is within the {GAP:g} ns gap, so it may be driven by a "
                 f"gate of the other type, which precharges as this cell's hold begins.")
    return L + [""]


def sharing_section() -> list:
    L = ["## Fig. 8: a held 1 and a rising input", "",
         "A type-3 NAND3 fed by three type-1 NAND3s of its own family evaluates X high "
         "with A3 low and A1 = A2 = 1; in the next T1 the driver of A3 precharges, so A3 "
         "rises while X is held (X loads: a kit inv_1 and 2 fF; `afpg.charz.sharing`). "
         "`tests/test_15_charge_sharing.py` runs the same vector through a separate "
         "ngspice deck, `tests/cases/sharing/fig8.sp`, that shares no stimulus or "
         "measurement code with `afpg.charz.sharing`, and fails when their held X "
         "disagree.", "",
         f"| corner | family | X after evaluation V | X at the end of the hold V | {GLITCH:g} VDD V |",
         "|---|---|---|---|---|"]
    for corner in tech.CORNERS:
        res = sharing_results(corner)
        for fam, name in FAMILIES.items():
            r = res[fam]
            L.append(f"| {corner} | {name} | {r['x_after_eval']:.3f} | {r['x_held']:.3f} | "
                     f"{GLITCH * r['vdd']:.3f} |")
    return L + [""]


def text() -> str:
    L = ["# The conventional four-phase reference cells", "",
         "Made by `make report` (`python3 -m afpg.conventional_report`); `make test` "
         "regenerates it at the commit that holds this file and fails on any difference "
         "(`build/report.ok`); `afpg.report_audit.conventional` holds each figure to the "
         "Liberty tables and the Fig. 8 records, apart from the code that writes it. "
         "Topology and clocking: `docs/topology.md`.", "",
         "## When the conventional cell works", "",
         "Its X hangs on the NMOS tree and is isolated only by the off foot, so while X "
         "is held high a rising input joins it to tree nodes the foot emptied. Its "
         "Liberty states the windows that keep X within 10 % of its rail: they were "
         "searched at the smallest Liberty load, where sharing costs X the most.", ""]
    for spec in LIBRARY:
        if spec.version == "c4":
            L += cell_section(spec)
    L += sharing_section()
    return "\n".join(L)


def main(argv=None):
    return write_or_check("afpg.conventional_report", "build/report/conventional.md", text,
                          conventional_audit.audit, argv)


if __name__ == "__main__":
    from .cli import run
    run(main, kit=True)
