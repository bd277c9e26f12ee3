"""Which netlist a bench simulates, and its adaptation to ngspice.

Sign-off uses the Magic-extracted netlist with parasitics; before it exists the
benches can run on the pre-layout netlist. Kit MOS models are subcircuits in
ngspice, so M-card devices (as Magic or a CDL may write them) become X-cards.
"""
import pathlib
import re

from ..inputs import InputError, need
from . import prelayout

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(FileNotFoundError):
    """The netlist a bench needs is not there (a missing input, exit 1)."""


def extracted_path(cell: str, root=pathlib.Path("build")) -> pathlib.Path:
    return root / cell / "ext" / f"{cell}.pex.spice"


def choose(cell: str, explicit=None, allow_prelayout=False) -> pathlib.Path:
    """The explicit path, else the extracted netlist; the pre-layout netlist
    only when asked for (never silently in sign-off)."""
    if explicit:
        p = pathlib.Path(explicit)
        if not p.exists():
            raise NetlistError(f"missing input netlist {p}")
        return p
    p = extracted_path(cell)
    if p.exists():
        return p
    if allow_prelayout:
        return prelayout.write(cell)
    raise NetlistError(f"missing input {p} (run the extraction, or pass --netlist / --prelayout)")


def _fix_card(line: str) -> str:
    # Magic marks capacitors to the substrate with a trailing "**FLOATING",
    # which ngspice reads as a parameter: drop trailing "**" comments.
    if " **" in line and not line.lstrip().startswith("*"):
        line = line[:line.index(" **")]
    toks = line.split()
    if toks and toks[0][0] in "mM" and any(t in MOS_MODELS for t in toks[1:6]):
        return "X" + line.lstrip()
    return line


# Cards a simulation netlist of a cell may hold: element letter -> fewest tokens
ELEMENTS = {"X": 4, "M": 6, "C": 4, "R": 4, "D": 4}
DOT_CARDS = (".subckt", ".ends", ".end", ".param", ".global", ".include", ".model")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")


def check_cards(text: str, cell: str, source="the netlist") -> None:
    """Every card is one a simulator reads (element cards whole, C/R values
    numbers), and the cell's subcircuit is there and closed by .ends."""
    opened = closed = False
    for k, line in enumerate(text.splitlines(), start=1):
        tok = _fix_card(line).split()
        if not tok or tok[0][0] in "*+":
            continue
        head = tok[0].lower()
        if head.startswith("."):
            if head not in DOT_CARDS:
                raise InputError(f"{source}: line {k}: unknown card {tok[0]!r}")
            if head == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
                opened = True
            elif head == ".ends" and opened and not closed:
                closed = True
            continue
        need_tokens = ELEMENTS.get(tok[0][0].upper())
        if need_tokens is None:
            raise InputError(f"{source}: line {k} does not parse: {line.strip()[:60]!r}")
        if len(tok) < need_tokens or (tok[0][0] in "CcRr" and not NUMBER.match(tok[3])):
            raise InputError(f"{source}: line {k}: incomplete card {line.strip()[:60]!r}")
    if not opened:
        raise NetlistError(f"{source}: no .subckt {cell} in the netlist")
    if not closed:
        raise InputError(f"{source}: .subckt {cell} has no .ends (truncated?)")


def adapt(text: str, cell: str, source="the netlist") -> str:
    """Netlist text ngspice can simulate with the kit models: M-cards of kit
    devices become X-cards, trailing "**" comments go; checks the cell
    subcircuit is there, whole, and every card parses."""
    check_cards(text, cell, source)
    return "\n".join(_fix_card(l) for l in text.splitlines()) + "\n"


def read(path, cell: str) -> str:
    """The adapted text of the netlist file at `path` (need(): present, not empty)."""
    path = need(path, "netlist")
    return adapt(path.read_text(errors="replace"), cell, path)


def subckt_ports(text: str, cell: str):
    """Port names of the cell subcircuit (continuation lines joined), or
    None when the text holds no such subcircuit."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)", joined, re.I | re.M)
    return None if m is None else [t for t in m.group(1).split() if "=" not in t]
