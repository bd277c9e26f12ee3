"""Type-1 and type-3 gates of one function and depth are one circuit: the
same layout with the clock pins named after other phases. A type-1 cell whose
type-3 twin is in the library takes the twin's characterization under its own
pin names, once its extracted netlist is shown to equal the twin's with the
clocks renamed role for role (element for element, values to the letter).
Its own functional run and arc re-simulation still run on its own netlist.
"""
import pathlib
from collections import Counter
from dataclasses import replace

from ..spec import LIBRARY
from ..topology import clocks


class TwinMismatch(RuntimeError):
    """The two extracted netlists are not one circuit."""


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


def canonical(text: str, cell: str, rename: dict) -> tuple:
    """(ports, multiset of elements) of a Magic-extracted subcircuit, nodes
    renamed; element names and the order of symmetric terminals dropped."""
    ports, elems = None, Counter()
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            if tok[1] != cell:
                raise TwinMismatch(f"netlist holds {tok[1]}, not {cell}")
            ports = tuple(_node(t, rename) for t in tok[2:])
        elif tok[0][0] in "Xx":
            d, g, s, b = (_node(t, rename) for t in tok[1:5])
            elems[("X", tok[5], frozenset((d, s)), g, b, tuple(sorted(tok[6:])))] += 1
        elif tok[0][0] in "RrCc":
            n1, n2 = (_node(t, rename) for t in tok[1:3])
            elems[(tok[0][0].upper(), frozenset((n1, n2)), tuple(tok[3:]))] += 1
    if ports is None:
        raise TwinMismatch(f"no .subckt {cell} in the netlist")
    return ports, elems


def check_same_circuit(spec, own: pathlib.Path, twin, twin_net: pathlib.Path) -> None:
    rename = pin_map(spec, twin)
    a = canonical(own.read_text(), spec.name, rename)
    b = canonical(twin_net.read_text(), twin.name, {})
    if a[0] != b[0]:
        raise TwinMismatch(f"ports differ: {a[0]} vs {b[0]}")
    if a[1] != b[1]:
        extra = list((a[1] - b[1]).elements())[:3]
        raise TwinMismatch(f"{spec.name} and {twin.name} are not one circuit "
                           f"({sum((a[1] - b[1]).values())} elements differ, e.g. {extra})")


def rename_results(res: dict, spec, twin) -> dict:
    """The twin's results under this cell's name and pin names."""
    back = {v: k for k, v in pin_map(spec, twin).items()}
    out = dict(res)
    out["cell"] = spec.name
    out["pincap"] = {back.get(p, p): v for p, v in res["pincap"].items()}
    out["from_twin"] = twin.name
    return out
