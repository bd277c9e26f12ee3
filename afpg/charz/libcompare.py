"""Compare a committed Liberty with a fresh characterization.

    python3 -m afpg.charz.libcompare <committed.lib> <fresh.lib>

Every group must be present in both (matched by kind and name; timing groups
by related pin and timing type) and every figure agree: table values within
1 % or 0.5 ps (the larger), capacitances within 1 % or 0.01 fF, other numbers
within 1 %; words exactly (the unit lines too, so two files in other units
differ there). The absolute terms are in ns and pF, scaled to the units the
committed file states (libread.units). Every cell, group, attribute and table of either
file must be in the other: one missing on a side is a difference naming it
(an empty or partial fresh library never passes). A file that is missing or
does not parse is an error naming it (libread), exit 1.
"""
import argparse

from . import libread
from ..inputs import need

REL = 0.01
ABS = {"time": 0.0005, "cap": 0.00001}   # ns, pF
CAP_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance",
             "min_capacitance", "max_capacitance", "default_max_capacitance"}
IGNORED = {"comment"}
SIDES = ("committed", "fresh")


def _key(g):
    if g.kind == "timing":
        return ("timing", g.attr("related_pin"), g.attr("timing_type"))
    return (g.kind, *g.args)


def _num_close(a, b, abs_tol):
    return abs(a - b) <= max(REL * max(abs(a), abs(b)), abs_tol)


def _values(v):
    try:
        return libread.numbers(v)
    except ValueError:
        return None


def _by_key(items, key) -> dict:
    """key -> the items under it, in file order (a key may repeat: voltage_map)."""
    out = {}
    for it in items:
        out.setdefault(key(it), []).append(it)
    return out


def _name(k) -> str:
    return f"{k[0]}({','.join(str(x) for x in k[1:] if x is not None)})"


def _compare_attr(name, va, vb, where, diffs, is_table, abs_tol, sides):
    sa, sb = sides
    na, nb = _values(va), _values(vb)
    if na is None or nb is None:
        if va != vb:
            diffs.append(f"{where}.{name}: {sa} {va!r}, {sb} {vb!r}")
        return
    if len(na) != len(nb):
        diffs.append(f"{where}.{name}: {sa} {len(na)} numbers, {sb} {len(nb)}")
        return
    tol = abs_tol["cap"] if name in CAP_ATTRS else abs_tol["time"] if is_table else 0.0
    for k, (x, y) in enumerate(zip(na, nb)):
        if not _num_close(x, y, tol):
            diffs.append(f"{where}.{name}[{k}]: {sa} {x:g}, {sb} {y:g}")


def tolerances(lib) -> dict:
    """The absolute terms (ABS, ns and pF) in the units `lib` states."""
    per_unit = libread.units(lib)          # ns and pF per unit of the file
    return {"time": ABS["time"] / per_unit[libread.TIME], "cap": ABS["cap"] / per_unit[libread.CAP]}


def compare_groups(a, b, where, diffs, abs_tol, is_table=False, sides=SIDES):
    """Every attribute and subgroup of `a` against `b`'s; `sides` names the
    two in each difference."""
    attrs_a = _by_key([x for x in a.attrs if x[0] not in IGNORED], lambda x: x[0])
    attrs_b = _by_key([x for x in b.attrs if x[0] not in IGNORED], lambda x: x[0])
    for name in sorted(set(attrs_a) | set(attrs_b)):
        la, lb = attrs_a.get(name, []), attrs_b.get(name, [])
        if len(la) != len(lb):
            side = sides[1] if len(la) > len(lb) else sides[0]
            diffs.append(f"{where}: attribute {name} missing in {side}" if not (la and lb) else
                         f"{where}: attribute {name} {len(la)} times in {sides[0]}, {len(lb)} in {sides[1]}")
            continue
        for (_, va), (_, vb) in zip(la, lb):
            _compare_attr(name, va, vb, where, diffs, is_table, abs_tol, sides)
    ga, gb = _by_key(a.groups, _key), _by_key(b.groups, _key)
    for k in sorted(set(ga) | set(gb), key=str):
        la, lb = ga.get(k, []), gb.get(k, [])
        if len(la) != len(lb):
            side = sides[1] if len(la) > len(lb) else sides[0]
            diffs.append(f"{where}: group {_name(k)} missing in {side}" if not (la and lb) else
                         f"{where}: group {_name(k)} {len(la)} times in {sides[0]}, {len(lb)} in {sides[1]}")
            continue
        table = is_table or k[0] == "timing"
        for x, y in zip(la, lb):
            compare_groups(x, y, f"{where}/{_name(k)}", diffs, abs_tol, table, sides)
    return diffs


def compare(committed_path, fresh_path) -> list:
    a = libread.read(need(committed_path, "the committed Liberty"))
    b = libread.read(need(fresh_path, "the fresh Liberty"))
    abs_tol = tolerances(a)
    diffs = []
    if a.args != b.args:
        diffs.append(f"library name {a.args} != {b.args}")
    return compare_groups(a, b, "library", diffs, abs_tol)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="afpg.charz.libcompare")
    ap.add_argument("committed")
    ap.add_argument("fresh")
    a = ap.parse_args(argv)
    diffs = compare(a.committed, a.fresh)
    for d in diffs[:50]:
        print(d)
    print(f"libcompare: {'PASS' if not diffs else f'FAIL ({len(diffs)} differences)'}: "
          f"{a.committed} against {a.fresh}")
    return 1 if diffs else 0


if __name__ == "__main__":
    from ..cli import run
    run(main)
