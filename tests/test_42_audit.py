"""Level 4: the release trees' Liberty held to the audit's simulations
(afpg.audit.check, records in build/<cell>/char/<corner>/audit/). Each
Liberty entry type damaged the same way in both trees (so the trees agree
with each other, as a fault in the Liberty writer makes them): a table or a
pin capacitance doubled or halved, the rise and fall tables swapped, a table
turned over or transposed; then one entry of one cell just past and just
inside the tolerance. The other corner passes throughout. Then the audit's
own run: a planted bug in its measurement (a swapped edge) must fail a
correct Liberty, and ngspice missing, killed, or a cell whose X never
switches, and a garbled Liberty or netlist, must be errors, never a pass."""
import re

import pytest

from afpg.audit import check as A
from afpg.charz import libread
from afpg.signoff import release_check
from afpg.spec import LIBRARY
from conftest import ROOT
from planted import patched_copy
from test_41_garbled_release import fresh_tree, trees  # noqa: F401 (fixtures: both trees, records built)
from tools import garble, killed_mark, killing, path_without, stage

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LIBS = {k: f"lib/afpg_stdcell_{k}.lib" for k in CORNERS}
CELL = "afpg_nand3_v2t3_1"
TABLE = re.compile(r"^( +)(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{\n.*?^\1\}\n",
                   re.S | re.M)
CELL_GROUP = re.compile(r"^  cell \((\w+)\) \{\n.*?^  \}\n", re.S | re.M)
CAP = re.compile(r"^( +)(rise_capacitance|fall_capacitance|capacitance) : ([0-9.]+);$", re.M)


def matrix(block: str) -> list:
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]


def with_matrix(block: str, rows: list) -> str:
    it = iter(", ".join(f"{v:.6f}" for v in r) for r in rows)
    return re.sub(r'"[^"]*"', lambda m: f'"{next(it)}"', block)


def per_cell(text: str, fn) -> str:
    """fn(cell group text) applied to every cell group of the library."""
    return CELL_GROUP.sub(lambda m: fn(m.group(0)), text)


def tables_edit(fn, figs):
    """Each table of `figs` in a cell group through fn(fig, rows, all tables)."""
    def cell(group):
        found = {m.group(2): matrix(m.group(0)) for m in TABLE.finditer(group)}
        return TABLE.sub(lambda m: with_matrix(m.group(0), fn(m.group(2), found[m.group(2)], found))
                         if m.group(2) in figs else m.group(0), group)
    return lambda text: per_cell(text, cell)


def scaled(fig, f):
    return tables_edit(lambda _, rows, __: [[v * f for v in r] for r in rows], {fig})


def swapped(a, b):
    return tables_edit(lambda fig, _, found: found[b if fig == a else a], {a, b})


TURNED = tables_edit(lambda _, rows, __: [r[::-1] for r in rows[::-1]], set(A.FIGURES))
TRANSPOSED = tables_edit(lambda _, rows, __: [list(c) for c in zip(*rows)], set(A.FIGURES))


def caps_edit(fn):
    """Each pin's three capacitance lines through fn(name, value, the pin's values)."""
    def pin(m):
        block = m.group(0)
        vals = {c.group(2): float(c.group(3)) for c in CAP.finditer(block)}
        return CAP.sub(lambda c: f"{c.group(1)}{c.group(2)} : {fn(c.group(2), float(c.group(3)), vals):.6f};",
                       block)
    return lambda text: re.sub(r"^    pin \(\w+\) \{\n.*?^    \}\n", pin, text, flags=re.S | re.M)


CAP_SWAP = {"rise_capacitance": "fall_capacitance", "fall_capacitance": "rise_capacitance",
            "capacitance": "capacitance"}
# case: (corner, the edit, the figures every cell must miss on)
DAMAGES = {
    "rise_transition halved": (0, scaled("rise_transition", 0.5), {"rise_transition"}),
    "fall_transition halved": (1, scaled("fall_transition", 0.5), {"fall_transition"}),
    "cell_rise doubled": (1, scaled("cell_rise", 2.0), {"cell_rise"}),
    "cell_fall halved": (0, scaled("cell_fall", 0.5), {"cell_fall"}),
    "rise_transition doubled": (1, scaled("rise_transition", 2.0), {"rise_transition"}),
    "cell_rise and cell_fall swapped": (0, swapped("cell_rise", "cell_fall"), {"cell_rise", "cell_fall"}),
    "transitions swapped": (1, swapped("rise_transition", "fall_transition"),
                            {"rise_transition", "fall_transition"}),
    "tables turned over": (0, TURNED, set(A.FIGURES)),
    "tables transposed": (1, TRANSPOSED, set(A.FIGURES)),
    "capacitances doubled": (0, caps_edit(lambda n, v, _: 2 * v), {"pin"}),
    "capacitances halved": (1, caps_edit(lambda n, v, _: v / 2), {"pin"}),
    "rise and fall capacitance swapped": (0, caps_edit(lambda n, v, vals: vals[CAP_SWAP[n]]), {"pin"}),
}


@pytest.mark.parametrize("case", DAMAGES)
def test_damaged_entry_type_in_both_trees(trees, case):
    k, edit, figs = DAMAGES[case]
    corner = CORNERS[k]
    for t in trees:
        p = t / LIBS[corner]
        p.write_text(edit(p.read_text()))
        libread.read(p)                                 # still a Liberty
    build, swaps_seen = ROOT / "build", set()
    for t in trees:
        assert release_check.audit_check(t / LIBS[CORNERS[1 - k]], CORNERS[1 - k], build) == []
        misses = release_check.audit_check(t / LIBS[corner], corner, build)
        assert misses and all(m.startswith(f"{t / LIBS[corner]}: ") for m in misses), misses
        for s in LIBRARY:
            mine = [m for m in misses if f": {s.name} {corner}: " in m]
            said = {f for f in A.FIGURES + ("pin",) if any(f"{corner}: {f} " in m for m in mine)}
            if case.startswith("rise and fall"):
                # seen where a pin's rise and fall differ by more than twice the
                # tolerance; never where they differ by less than half of it
                rec = A.read_record(s.name, corner, build)
                gap = {p: abs(r - f) / max(A.REL_TOL * min(r, f), A.CAP_TOL) for p, (r, f) in rec["pins"].items()}
                named = {p for p in gap if f"pin {p} rise_capacitance" in " ".join(mine)}
                assert {p for p, g in gap.items() if g > 2} <= named <= {p for p, g in gap.items() if g > 0.5}, \
                    (s.name, gap, mine)
                swaps_seen.update(named)
                continue
            assert said == figs, (s.name, said, mine)
    assert swaps_seen or not case.startswith("rise and fall")


@pytest.mark.parametrize("step", [1.02, 0.98], ids=["just_past", "just_inside"])
@pytest.mark.parametrize("k", [0, 1], ids=CORNERS)
def test_one_entry_of_one_cell(trees, k, step):
    """ONE cell's rise_transition at its middle point set step x tolerance
    above the simulated figure, in both trees; every other entry as built."""
    corner, build = CORNERS[k], ROOT / "build"
    rec = A.read_record(CELL, corner, build)
    sim = rec["timing"]["rise_transition"][4]
    want = sim + step * max(A.REL_TOL * sim, A.TIME_TOL)

    def cell(group):
        if f"cell ({CELL})" not in group:
            return group
        return tables_edit(lambda _, rows, __: [[want if (i, j) == (1, 1) else v for j, v in enumerate(r)]
                                                for i, r in enumerate(rows)], {"rise_transition"})(group)
    for t in trees:
        p = t / LIBS[corner]
        p.write_text(per_cell(p.read_text(), cell))
    for t in trees:
        assert release_check.audit_check(t / LIBS[CORNERS[1 - k]], CORNERS[1 - k], build) == []
        misses = release_check.audit_check(t / LIBS[corner], corner, build)
        if step < 1:
            assert misses == [], misses
        else:
            slew, load = rec["points"][4]
            assert len(misses) == 1 and f"{CELL} {corner}: rise_transition at slew {slew:g} ns, " \
                f"load {load:g} pF: table {want:.6f} ns" in misses[0], misses


def test_release_check_names_the_audit(trees):
    for t in trees:
        p = t / LIBS[CORNERS[0]]
        p.write_text(scaled("rise_transition", 0.5)(p.read_text()))
    judged = dict(release_check.judge(*trees))
    for t in trees:
        assert judged[f"{LIBS[CORNERS[0]]} against the audit's simulations of {t}"], judged
        assert judged[f"{LIBS[CORNERS[1]]} against the audit's simulations of {t}"] == []


# -- the audit's own run -----------------------------------------------------------

def audit(tmp_path, *args, **kw):
    return stage("afpg.audit.check", CELL, "--corner", CORNERS[0], "--run-dir", tmp_path / "run", *args, **kw)


def test_planted_swapped_edge_fails_a_correct_liberty(tmp_path):
    """tests/patches/audit_rise_on_fall_edge.patch: rise_transition measured
    on X's fall; the product's Liberty must then miss at every point."""
    src = patched_copy("audit_rise_on_fall_edge", tmp_path / "src")
    (src / "build").symlink_to(ROOT / "build")       # read only: the run folder is in tmp_path
    rc, out = audit(tmp_path, cwd=src, pythonpath=src)   # the copy first on the path
    misses = [l for l in out.splitlines() if l.startswith("[audit] MISS")]
    assert rc == 1 and len(misses) == 5 and all(": rise_transition at slew" in m for m in misses), out


def test_without_ngspice(tmp_path):
    rc, out = audit(tmp_path, env={"PATH": path_without("ngspice", tmp_path)})
    assert rc == 1 and "ngspice not found on PATH: the timing audit did not run" in out, out


def test_ngspice_killed(tmp_path):
    rc, out = audit(tmp_path, env={"PATH": killing("ngspice", 3, tmp_path)})
    assert killed_mark("ngspice", tmp_path).exists(), out
    assert rc == 1 and "error: ngspice exited" in out and "[audit] PASS" not in out, out


def test_x_that_never_switches(tmp_path):
    """X tied to VDD through 1 ohm in a copy of the extraction: no fall to measure."""
    text = (ROOT / "build" / CELL / "ext" / f"{CELL}.pex.spice").read_text()
    end = text.lower().rindex(".ends")
    net = tmp_path / "stuck.spice"
    net.write_text(text[:end] + "RSTUCK X VDD 1\n" + text[end:])
    rc, out = audit(tmp_path, "--netlist", net)
    assert rc == 1 and "no figure for" in out and "cell_fall" in out and "[audit] PASS" not in out, out


GARBLED = [("--lib", "emptied"), ("--lib", "truncated"), ("--lib", "unparsable"),
           ("--netlist", "emptied"), ("--netlist", "truncated"), ("--netlist", "removed")]


@pytest.mark.parametrize("flag,how", GARBLED)
def test_garbled_input(tmp_path, flag, how):
    """The audit's Liberty or netlist garbled: one error naming it, before any run."""
    src = ROOT / "build" / CELL / (f"{CELL}__{CORNERS[0]}.lib" if flag == "--lib" else f"ext/{CELL}.pex.spice")
    copy = tmp_path / src.name
    copy.write_bytes(src.read_bytes())
    garble(copy, how)
    rc, out = audit(tmp_path, flag, copy)
    assert rc == 1 and "error: " in out and str(copy) in out and "[audit]" not in out, out
    assert not (tmp_path / "run" / "audit.json").exists()
