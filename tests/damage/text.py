"""Deliberate damage to text views of a cell: the CDL (port order, pin names,
device sizes), the LEF and the Liberty. Each function takes the text and
returns the damaged text; a damage that cannot be placed raises DamageError."""
import re

from afpg.signoff import lefcheck

from .geometry import DamageError


def _subckt_line(lines: list, cell: str) -> int:
    for i, ln in enumerate(lines):
        if re.match(rf"\.subckt\s+{re.escape(cell)}\s", ln, re.I):
            return i
    raise DamageError(f"no .SUBCKT {cell}")


def swap_ports(cdl: str, cell: str, a: str, b: str) -> str:
    """Exchange ports a and b in the .SUBCKT line only (the body unchanged)."""
    lines = cdl.splitlines()
    i = _subckt_line(lines, cell)
    toks = lines[i].split()
    if a not in toks[2:] or b not in toks[2:]:
        raise DamageError(f"{a} or {b} not in {lines[i]!r}")
    ia, ib = toks.index(a), toks.index(b)
    toks[ia], toks[ib] = b, a
    lines[i] = " ".join(toks)
    return "\n".join(lines) + "\n"


def swap_body_nets(cdl: str, cell: str, a: str, b: str) -> str:
    """Exchange nets a and b on every device card of the body (the .SUBCKT
    line unchanged): the schematic's a is wired where b was."""
    lines = cdl.splitlines()
    head = _subckt_line(lines, cell)
    n = 0
    for i in range(head + 1, len(lines)):
        if lines[i][:1] in ("M", "m", "X", "x"):
            toks = lines[i].split()
            new = [b if t == a else a if t == b else t for t in toks[1:5]]
            n += sum(t in (a, b) for t in toks[1:5])
            lines[i] = " ".join(toks[:1] + new + toks[5:])
    if n < 2:
        raise DamageError(f"found {n} terminals on {a}/{b} in the body")
    return "\n".join(lines) + "\n"


def set_device_size(cdl: str, device: str, param: str, value_nm: float) -> str:
    """Write `param` (w or l) of `device` as value_nm, with every digit the
    comparison sees."""
    pat = re.compile(rf"(?m)^({re.escape(device)}\s.*?\s{param}=)([-\d.eE+]+[a-z]*)")
    if not pat.search(cdl):
        raise DamageError(f"no {param}= on device {device}")
    return pat.sub(lambda m: f"{m.group(1)}{value_nm:.6f}n", cdl, count=1)


def move_lef_pin(text: str, cell: str, pin: str, dx: float) -> str:
    """Shift the first RECT of `pin` in MACRO `cell` by dx um."""
    block = lefcheck.extract_macro(text, cell)
    m = re.search(rf"(?ms)^\s*PIN {re.escape(pin)}\s*$.*?^(\s*RECT\s+)([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", block)
    if not m:
        raise DamageError(f"no RECT for pin {pin} in LEF")
    x1, y1, x2, y2 = (float(m.group(i)) for i in range(2, 6))
    new = f"{m.group(1)}{x1 + dx:g} {y1:g} {x2 + dx:g} {y2:g}"
    moved = block[:m.start(1)] + new + block[m.end(5):]
    return text.replace(block, moved)


def halve_table(text: str, pin: str, related: str, table: str) -> str:
    """Halve every number of `table` in the timing() of `pin` related to `related`."""
    pm = re.search(rf'pin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*{{', text)
    if not pm:
        raise DamageError(f"no pin({pin}) in Liberty")
    for tm in re.finditer(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', text[pm.end():]):
        start = pm.end() + tm.end()
        vm = re.compile(rf'{table}\s*\([^)]*\)\s*{{.*?values\s*\((.*?)\)\s*;', re.S).search(text, start)
        nm = re.compile(r"\btiming\s*\(").search(text, start)       # the next timing group
        if vm and (nm is None or vm.start() < nm.start()):
            vals = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda n: f"{float(n.group(0)) / 2:g}", vm.group(1))
            return text[:vm.start(1)] + vals + text[vm.end(1):]
    raise DamageError(f"no {table} of {pin} related to {related} in Liberty")
