"""Compare a committed Liberty with a fresh characterization.

    python3 -m afpg.charz.libcompare <committed.lib> <fresh.lib>

Every group must be present in both (matched by kind and name; timing groups
by related pin and timing type) and every figure agree: table values within
1 % or 0.5 ps (the larger), capacitances within 1 % or 0.01 fF, other numbers
within 1 %; words exactly. Cells of the fresh file only are compared (a fresh
run may cover one cell of the committed library).
"""
import argparse

from . import libread

REL = 0.01
ABS = {"time": 0.0005, "cap": 0.00001}   # ns, pF
CAP_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance",
             "min_capacitance", "max_capacitance", "default_max_capacitance"}
IGNORED = {"comment"}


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


def compare_groups(a, b, where, diffs, is_table=False):
    attrs_a, attrs_b = dict(a.attrs), dict(b.attrs)
    for name in sorted(set(attrs_a) | set(attrs_b)):
        if name in IGNORED:
            continue
        if name not in attrs_a or name not in attrs_b:
            diffs.append(f"{where}: attribute {name} only in {'committed' if name in attrs_a else 'fresh'}")
            continue
        va, vb = attrs_a[name], attrs_b[name]
        na, nb = _values(va), _values(vb)
        if na is None or nb is None:
            if va != vb:
                diffs.append(f"{where}.{name}: {va!r} != {vb!r}")
            continue
        if len(na) != len(nb):
            diffs.append(f"{where}.{name}: {len(na)} numbers vs {len(nb)}")
            continue
        tol = ABS["cap"] if name in CAP_ATTRS else ABS["time"] if is_table else 0.0
        for k, (x, y) in enumerate(zip(na, nb)):
            if not _num_close(x, y, tol):
                diffs.append(f"{where}.{name}[{k}]: committed {x:g}, fresh {y:g}")
    ga = {_key(g): g for g in a.groups}
    gb = {_key(g): g for g in b.groups}
    for k in sorted(set(ga) | set(gb), key=str):
        if k not in gb:
            if not (a.kind == "library" and k[0] == "cell"):
                diffs.append(f"{where}: group {k} missing in fresh")
            continue
        if k not in ga:
            diffs.append(f"{where}: group {k} missing in committed")
            continue
        table = is_table or k[0] in ("timing",)
        compare_groups(ga[k], gb[k], f"{where}/{k[0]}({','.join(map(str, k[1:]))})",
                       diffs, table)
    return diffs


def compare(committed_path, fresh_path) -> list:
    a, b = libread.read(committed_path), libread.read(fresh_path)
    diffs = []
    if a.args != b.args:
        diffs.append(f"library name {a.args} != {b.args}")
    return compare_groups(a, b, "library", diffs)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="afpg.charz.libcompare")
    ap.add_argument("committed")
    ap.add_argument("fresh")
    a = ap.parse_args(argv)
    diffs = compare(a.committed, a.fresh)
    for d in diffs[:50]:
        print(d)
    print(f"libcompare: {'PASS' if not diffs else f'FAIL ({len(diffs)} differences)'}")
    return 1 if diffs else 0


if __name__ == "__main__":
    from ..cli import run
    run(main)
