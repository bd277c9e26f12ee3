"""Type-1 and type-3 gates of one function and depth are one circuit: the
same layout with the clock pins named after other phases. A type-1 cell whose
type-3 twin is in the library takes the twin's characterization under its own
pin names, once its extracted netlist is shown to equal the twin's with the
clocks renamed role for role (element for element, values to the letter).
Its own functional run and arc re-simulation still run on its own netlist.

    python3 -m afpg.charz.twin <type-1 cell> [--corner C] [--netlist PATH] [--build DIR]

checks it alone (exit 0: one circuit, the twin's results usable). Every input
must be whole: either netlist missing, empty, truncated (no .ends), without
its subcircuit or with a card the check does not read, or the twin's
results.json missing, not JSON or lacking a figure, is an error naming the
file; it never reads as one circuit.
"""
import argparse
import pathlib
from collections import Counter
from dataclasses import replace

from .. import tech
from ..inputs import InputError, need, read_json
from ..spec import LIBRARY, SpecError, parse_name
from ..topology import clocks
from . import netlist as nl

# What characterize() saves and afpg.liberty reads from a results.json
RESULT_KEYS = ("cell", "corner", "slews", "loads", "data_slews", "constraint_load",
               "arcs", "pincap", "constraints", "clamped", "runtime_s")


class TwinMismatch(RuntimeError, InputError):
    """The two extracted netlists are not one circuit (the twin's results
    are then an input this cell cannot use: exit 1 through afpg.cli)."""


def twin_of(spec):
    """The type-3 twin of a type-1 cell, if the library holds it; else None."""
    if spec.gate_type != 1:
        return None
    twin = replace(spec, gate_type=3)
    return twin if twin in LIBRARY else None


def pin_map(spec_from, spec_to) -> dict:
    """Clock pin of spec_from -> clock pin of spec_to with the same role."""
    a, b = clocks(spec_from), clocks(spec_to)
    return {a[role]: b[role] for role in a}


def _node(token: str, rename: dict) -> str:
    base, dot, rest = token.partition(".")
    return rename.get(base, base) + dot + rest


def canonical(text: str, cell: str, rename: dict, source="the netlist") -> tuple:
    """(ports, multiset of elements) of a Magic-extracted subcircuit, nodes
    renamed; element names and the order of symmetric terminals dropped.
    A card other than a comment, .subckt / .ends, an X, R or C element is an
    InputError: a line left unread could hide a difference."""
    try:
        nl.check_cards(text, cell, source)
    except nl.NetlistError as e:
        raise InputError(str(e)) from None
    ports, elems = None, Counter()
    for k, line in enumerate(text.splitlines(), start=1):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        kind = tok[0][0].upper()
        if tok[0].lower() == ".subckt":
            if tok[1] != cell:
                raise TwinMismatch(f"{source} holds {tok[1]}, not {cell}")
            ports = tuple(_node(t, rename) for t in tok[2:])
        elif tok[0].lower() == ".ends":
            continue
        elif kind == "X" and len(tok) >= 6:
            d, g, s, b = (_node(t, rename) for t in tok[1:5])
            elems[("X", tok[5], frozenset((d, s)), g, b, tuple(sorted(tok[6:])))] += 1
        elif kind in "RC" and len(tok) >= 4:
            n1, n2 = (_node(t, rename) for t in tok[1:3])
            elems[(kind, frozenset((n1, n2)), tuple(tok[3:]))] += 1
        else:
            raise InputError(f"{source}: line {k}: a card the twin check does not read: "
                             f"{line.strip()[:60]!r}")
    if ports is None:
        raise InputError(f"{source}: no .subckt {cell} in the netlist")
    return ports, elems


def check_same_circuit(spec, own: pathlib.Path, twin, twin_net: pathlib.Path) -> int:
    """The number of elements both netlists hold; TwinMismatch when they are
    not one circuit with the clocks renamed role for role."""
    rename = pin_map(spec, twin)
    own, twin_net = need(own, f"extracted netlist of {spec.name}"), need(twin_net, f"extracted netlist of {twin.name}")
    a = canonical(own.read_text(errors="replace"), spec.name, rename, own)
    b = canonical(twin_net.read_text(errors="replace"), twin.name, {}, twin_net)
    if a[0] != b[0]:
        raise TwinMismatch(f"ports differ: {a[0]} vs {b[0]}")
    if a[1] != b[1]:
        extra = list((a[1] - b[1]).elements())[:3]
        raise TwinMismatch(f"{spec.name} and {twin.name} are not one circuit "
                           f"({sum((a[1] - b[1]).values())} elements differ, e.g. {extra})")
    return sum(a[1].values())


def read_results(path, twin, corner: str) -> dict:
    """The twin's results.json, whole: JSON, of the twin at this corner, with
    every figure afpg.liberty reads; InputError naming what is missing."""
    res = read_json(path, f"characterize {twin.name} first")
    gone = [k for k in RESULT_KEYS if k not in res]
    if gone:
        raise InputError(f"{path}: no {', '.join(gone)}")
    if res["cell"] != twin.name or res["corner"] != corner:
        raise InputError(f"{path}: results of {res['cell']} at {res['corner']}, "
                         f"not {twin.name} at {corner}")
    if "from_twin" in res:
        raise InputError(f"{path}: itself taken from {res['from_twin']}")
    if not isinstance(res["pincap"], dict) or not res["pincap"] or not res["arcs"]:
        raise InputError(f"{path}: empty pincap or arcs")
    return res


def results_path(cell: str, corner: str, root=pathlib.Path("build")) -> pathlib.Path:
    return pathlib.Path(root) / cell / "char" / corner / "results.json"


def take_results(spec, twin, corner: str, netlist_path, root=pathlib.Path("build")) -> dict:
    """The twin's results under this cell's names, once its extraction is
    shown to be the twin's renamed; InputError / TwinMismatch otherwise."""
    res = read_results(results_path(twin.name, corner, root), twin, corner)
    check_same_circuit(spec, pathlib.Path(netlist_path), twin, nl.extracted_path(twin.name, pathlib.Path(root)))
    return rename_results(res, spec, twin)


def rename_results(res: dict, spec, twin) -> dict:
    """The twin's results under this cell's name and pin names."""
    back = {v: k for k, v in pin_map(spec, twin).items()}
    out = dict(res)
    out["cell"] = spec.name
    out["pincap"] = {back.get(p, p): v for p, v in res["pincap"].items()}
    out["from_twin"] = twin.name
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m afpg.charz.twin")
    ap.add_argument("cell", help="a type-1 cell whose type-3 twin is in the library")
    ap.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(tech.CORNERS))
    ap.add_argument("--netlist", help="its extracted netlist (default build/<cell>/ext/)")
    ap.add_argument("--build", default="build", help="where the twin's extraction and results are")
    a = ap.parse_args(argv)
    spec = parse_name(a.cell)
    twin = twin_of(spec)
    if twin is None:
        raise SpecError(f"{a.cell} has no type-3 twin in the library")
    own = pathlib.Path(a.netlist) if a.netlist else nl.extracted_path(a.cell, pathlib.Path(a.build))
    n = check_same_circuit(spec, own, twin, nl.extracted_path(twin.name, pathlib.Path(a.build)))
    read_results(results_path(twin.name, a.corner, a.build), twin, a.corner)
    print(f"[twin] {a.cell} {a.corner}: one circuit with {twin.name} ({n} elements), "
          f"takes {results_path(twin.name, a.corner, a.build)}")
    return 0


if __name__ == "__main__":
    from ..cli import run
    run(main)
