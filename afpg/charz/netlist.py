"""Which netlist a bench simulates, and its adaptation to ngspice.

Sign-off uses the Magic-extracted netlist with parasitics; before it exists the
benches can run on the pre-layout netlist. Kit MOS models are subcircuits in
ngspice, so M-card devices (as Magic or a CDL may write them) become X-cards.
"""
import pathlib
import re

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
            raise NetlistError(f"netlist {p} not found")
        return p
    p = extracted_path(cell)
    if p.exists():
        return p
    if allow_prelayout:
        return prelayout.write(cell)
    raise NetlistError(f"{p} not found (run the extraction, or pass --netlist / --prelayout)")


def _fix_card(line: str) -> str:
    # Magic marks capacitors to the substrate with a trailing "**FLOATING",
    # which ngspice reads as a parameter: drop trailing "**" comments.
    if " **" in line and not line.lstrip().startswith("*"):
        line = line[:line.index(" **")]
    toks = line.split()
    if toks and toks[0][0] in "mM" and any(t in MOS_MODELS for t in toks[1:6]):
        return "X" + line.lstrip()
    return line


def adapt(text: str, cell: str) -> str:
    """Netlist text ngspice can simulate with the kit models: M-cards of kit
    devices become X-cards, trailing "**" comments go; checks the cell
    subcircuit is there."""
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, re.I | re.M):
        raise NetlistError(f"no .subckt {cell} in the netlist")
    return "\n".join(_fix_card(l) for l in text.splitlines()) + "\n"


def subckt_ports(text: str, cell: str):
    """Port names of the cell subcircuit (continuation lines joined), or
    None when the text holds no such subcircuit."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)", joined, re.I | re.M)
    return None if m is None else [t for t in m.group(1).split() if "=" not in t]
