"""What an extracted netlist must hold before afpg.extract writes it.

Magic can skip a part it was asked for without saying so: a netlist without
devices, without extresist's resistors, or (pex) without capacitance is
refused, naming the part. Capacitance is asked of every net a device touches,
summed over its capacitor cards (values must read as SPICE numbers >= 0):
ext2spice with a capacitance threshold above a net's capacitors leaves that
net bare. The limit is above zero per net; a threshold that drops some of a
net's capacitors and keeps one passes.
"""
import re

from .inputs import InputError


def cards(text: str, first: str) -> int:
    """How many element cards of the kinds in `first` (e.g. "XM") a netlist holds."""
    # l[:1] of a blank line is "", which `in` finds in any string
    return sum(1 for l in text.splitlines() if l[:1] and l[:1].upper() in first)


# SPICE scale suffixes as Magic and ngspice write them (lower case; "meg" before "m")
SCALE = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
         ("k", 1e3), ("a", 1e-18), ("g", 1e9), ("t", 1e12))
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def spice_value(word: str) -> float:
    """A SPICE number (0.23795f, 1e-16, 2.1p); ValueError when it is not one."""
    m = VALUE.match(word)
    if not m:
        raise ValueError(word)
    unit = m.group(2).lower()
    scale = next((k for s, k in SCALE if unit.startswith(s)), 1.0 if not unit else None)
    if scale is None:
        raise ValueError(word)
    return float(m.group(1)) * scale


def net_of(node: str) -> str:
    """The net of an extresist node: Magic names them <net>.t<k> (at a
    terminal) and <net>.n<k> (inside the wire)."""
    return re.sub(r"\.[tn]\d+$", "", node)


def nets_without_capacitance(text: str) -> list:
    """Nets a device terminal touches whose capacitor cards add to zero,
    sorted; InputError on a capacitor card that does not read."""
    on_devices, farads = set(), {}
    for k, line in enumerate(text.splitlines(), start=1):
        tok = line.split(" **")[0].split()     # Magic's "**FLOATING" is a comment
        if not tok or tok[0][0] not in "CcXxMm":
            continue
        if tok[0][0] in "XxMm":
            on_devices.update(net_of(n) for n in tok[1:5])
            continue
        try:
            value = spice_value(tok[3]) if len(tok) >= 4 else None
        except ValueError:
            value = None
        if value is None or value < 0:
            raise InputError(f"line {k}: a capacitor card that does not read: {line.strip()[:60]!r}")
        for n in tok[1:3]:
            farads[net_of(n)] = farads.get(net_of(n), 0.0) + value
    return sorted(n for n in on_devices if farads.get(n, 0.0) <= 0)


def check(text: str, kind: str, name: str, src) -> None:
    """A requested part that Magic skipped without saying so."""
    if not cards(text, "XM"):
        raise InputError(f"magic extracted no device into {name} from {src}")
    if kind != "pex":
        return
    if not cards(text, "R"):
        raise InputError(f"extresist put no resistor into {name} from {src}")
    if not cards(text, "C"):
        raise InputError(f"ext2spice put no capacitor into {name} from {src}")
    try:
        bare = nets_without_capacitance(text)
    except InputError as e:
        raise InputError(f"{name} from {src}: {e}") from None
    if bare:
        raise InputError(f"no capacitance on net(s) {', '.join(bare)} in {name} from {src}")
