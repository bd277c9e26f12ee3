"""Four-phase discipline check of a flat gate-level netlist.

    python3 -m afpg.phasecheck NETLIST.v --spec tests/cases/block/spec.toml [--top afpg_pipe]

STA cannot tell a legal four-phase pipeline from an illegal one: a type-3 gate
fed by another type-3 gate meets every setup and hold figure and is still
wrong, since its driver precharges in the very phase its tree is charged
(docs/topology.md). So this check reasons in phases, not in nanoseconds:

* A library gate of type t changes X only in phases {t, t+1} (charge/evaluate,
  evaluation). An HS data input must be stable in {t, t+1}, so it may change
  only in {t+2, t+3}. A conventional (c4) gate holds X on its tree, so its A1
  (next to the foot) may change in {t, t+2, t+3} and A2..An only in its own
  precharge phase t (reports/conventional.md).
* Each data pin is traced back through any number of kit cells (a kit cell's
  output may change whenever any of its inputs does) to its sources: gate
  outputs, input ports (their spec `changes_in`), constants. Every source must
  change only in phases the pin allows. Output ports are checked the same way
  against their `may_change_in`.
* Each clock pin must reach the clock port carrying its own clock through kit
  buffers only: an inverter or gate would give it another phase.

Anything the phases cannot be known for (a clock port or an undeclared port
on a data path, a kit flip-flop or latch, an undriven net, a loop, a cell
neither a library cell nor in the kit Liberty) is a violation too."""
import argparse
import functools
import pathlib
import sys
from collections import defaultdict
from dataclasses import dataclass

from .block import blockspec
from .charz import libread
from .cli import run
from .inputs import InputError, need
from .netlist_v import Const, NetlistError, read
from .spec import SpecError, parse_name
from .tech import KIT_LIB_TYP
from .topology import build

SUPPLIES = ("VDD", "VSS")           # supply pins, if a writer lists them, carry no phase


def ring(*phases) -> frozenset:
    return frozenset((p - 1) % 4 + 1 for p in phases)


def fmt(phases) -> str:
    return ",".join(str(p) for p in sorted(phases))


# ---- kit cells, from the kit Liberty ------------------------------------------------

@dataclass(frozen=True)
class KitCell:
    inputs: tuple           # input pins, sorted
    outputs: dict           # output pin -> Liberty function ("" if none)
    sequential: bool        # has an ff, latch or statetable group
    pins: tuple             # every pin (with inout ones, e.g. sighold's keeper)

    @property
    def buffer(self) -> bool:
        """One input, one output equal to it: passes a clock on in its own phase."""
        return (not self.sequential and len(self.inputs) == 1 and
                list(self.outputs.values()) == [self.inputs[0]])


@functools.lru_cache(maxsize=None)
def kit_cells(path=KIT_LIB_TYP) -> dict:
    """cell -> KitCell, read from the kit Liberty (InputError naming it when
    it is not whole: a kit without its cells would make every one unknown)."""
    cells = libread.read(need(path, "kit Liberty")).find("cell")
    if not cells:
        raise InputError(f"{path}: no cell")
    out = {}
    for c in cells:
        pins = {p.args[0]: p for p in c.find("pin")}
        out[c.args[0]] = KitCell(
            tuple(sorted(n for n, p in pins.items() if p.attr("direction") == "input")),
            {n: p.attr("function", "") for n, p in pins.items() if p.attr("direction") == "output"},
            any(c.find(k) for k in ("ff", "latch", "statetable")),
            tuple(n for n, p in pins.items() if p.attr("direction") != "internal"))
    return out


# ---- library gates --------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def gate(cell):
    """(spec, topology) of a cell of this library, or None if the name is not one."""
    if not cell.startswith("afpg_"):
        return None
    try:
        spec = parse_name(cell)
        return spec, build(spec)
    except SpecError:
        return None


def allowed(spec, index: int) -> frozenset:
    """Phases in which data input A<index> of a gate may change."""
    t = spec.gate_type
    if spec.version == "c4":
        return ring(t, t + 2, t + 3) if index == 1 else ring(t)
    return ring(t + 2, t + 3)


# ---- the check --------------------------------------------------------------------------

def leaf(key, phases, text) -> list:
    """One source; its path is a linked list (step, rest), so that prefixing
    a step costs nothing however long the path grows."""
    return [(key, phases, (text, None))]


def steps(path) -> list:
    out = []
    while path:
        out.append(path[0])
        path = path[1]
    return out


def block_ports(spec: dict):
    """(clock port -> clock it carries, data input -> phases, output -> phases)."""
    def phases(group, key):
        ps = group[key]
        if not ps or not all(isinstance(p, int) and 1 <= p <= 4 for p in ps):
            raise SpecError(f"spec: {key} = {ps!r} is not a list of phases 1..4")
        return ring(*ps)
    try:
        clocks = {n: p["carries"] for n, p in spec["clock"]["ports"].items()}
        ins = {n: phases(g, "changes_in") for g in spec["inputs"] for n in g["ports"]}
        outs = {n: phases(g, "may_change_in") for g in spec["outputs"] for n in g["ports"]}
    except (KeyError, TypeError, AttributeError) as e:
        raise SpecError(f"spec: missing or malformed entry {e}") from None
    if not clocks or not ins or not outs:
        raise SpecError("spec: no " + ", no ".join(k for k, v in (("clock ports", clocks),
                        ("inputs", ins), ("outputs", outs)) if not v))
    if set(clocks) & set(ins):
        raise SpecError(f"spec: ports both clock and data: {sorted(set(clocks) & set(ins))}")
    return clocks, ins, outs


class Check:
    def __init__(self, text, spec, top=None):
        self.clocks, self.ins, self.outs = block_ports(spec)
        self.kit = kit_cells()
        mods = read(text)
        top = top or (next(iter(mods)) if len(mods) == 1 else spec.get("design"))
        if top not in mods:
            raise NetlistError(f"no module {top or 'named'} to check among "
                               f"({', '.join(mods) or 'none'}): give --top")
        self.mod = mod = mods[top]
        self.problems = []
        # Nets joined by assign are one net; its drivers are its input port
        # bits, its constants and the output pins on it.
        self.parent = {}
        for a, b, _ in mod.assigns:
            ra, rb = self.find(a), self.find(b)
            if ra != rb:
                self.parent[ra] = rb
        self.port_of = {b: p for p in mod.ports for b in mod.bits(p)}
        self.drivers, self.maybe = defaultdict(list), defaultdict(list)
        members = {b for p in mod.ports if mod.dirs[p] == "input" for b in mod.bits(p)}
        members |= {b for a in mod.assigns for b in a[:2] if isinstance(b, Const)}
        members |= {b for i in mod.instances for b in i.pins.values() if isinstance(b, Const)}
        for b in sorted(members, key=str):
            self.drivers[self.find(b)].append(("const", b) if isinstance(b, Const) else ("port", b))
        self.gates = []
        for inst in sorted(mod.instances, key=lambda i: i.name):
            if inst.cell in mods:
                raise NetlistError(f"line {inst.line}: {inst.name} is an instance of module "
                                   f"{inst.cell}: the netlist is not flat")
            g, kc = gate(inst.cell), self.kit.get(inst.cell)
            if g:
                self.gates.append((inst, *g))
                outs, known = {g[1].output}, set(g[1].ports)
            elif kc:
                outs, known = set(kc.outputs), set(kc.pins) | set(SUPPLIES)
            else:
                self.problems.append(f"{inst.name} ({inst.cell}): unknown cell")
                for pin, b in sorted(inst.pins.items()):
                    if b is not None:
                        self.maybe[self.find(b)].append((inst, pin))
                continue
            for pin, b in sorted(inst.pins.items()):
                if pin not in known:
                    self.problems.append(f"{inst.name}/{pin} ({inst.cell}): no such pin")
                elif pin in outs and b is not None:
                    self.drivers[self.find(b)].append(("pin", inst, pin))
        self.memo = {}

    def find(self, b):
        while b in self.parent:
            b = self.parent[b]
        return b

    # A source is (key, phases it changes in or None if never acceptable,
    # path from the traced net back to it). Each net's sources are found
    # once (memo), so reconvergent kit logic costs nets x sources, not paths;
    # depth-first with an explicit stack, so deep logic needs no deep recursion.
    def sources(self, bit) -> list:
        stack = [self.find(bit)]
        while stack:
            root = stack[-1]
            if self.memo.get(root) is not None:
                stack.pop()
            elif root not in self.memo:          # open it: its inputs first
                self.memo[root] = None
                stack += [r for r in reversed(self.fanin(root)) if r not in self.memo]
            else:                                # its inputs are done
                self.memo[root] = self.combine(root)
                stack.pop()
        return self.memo[self.find(bit)]

    def kit_driver(self, root):
        """The combinational kit cell driving a net, if it is the one driver."""
        drv = self.drivers.get(root, [])
        if len(drv) == 1 and drv[0][0] == "pin" and not gate(drv[0][1].cell):
            kc = self.kit[drv[0][1].cell]
            if kc.inputs and not kc.sequential:
                return drv[0][1], drv[0][2], kc
        return None

    def fanin(self, root) -> list:
        k = self.kit_driver(root)
        return [self.find(b) for a in k[2].inputs if (b := k[0].pins.get(a)) is not None] if k else []

    def combine(self, root) -> list:
        drv = self.drivers.get(root, [])
        if len(drv) > 1:
            names = ", ".join(f"{d[1].name}/{d[2]}" if d[0] == "pin" else str(d[1]) for d in drv)
            return leaf(("multi", root), None, f"net {root} (driven by {names})")
        if not drv:                              # pins of unknown cells may drive it
            return ([s for i, p in self.maybe[root] for s in
                     leaf(("unknown", i.name, p), None, f"{i.name}/{p} ({i.cell}, unknown cell)")]
                    or leaf(("undriven", root), None, f"net {root} (undriven)"))
        k = self.kit_driver(root)
        if not k:
            return self.source(*drv[0])
        inst, pin, kc = k
        out = {}
        for a in kc.inputs:
            b = inst.pins.get(a)
            if b is None:
                subs = leaf(("open", inst.name, a), None, f"{inst.name}/{a} (unconnected)")
            else:
                subs = self.memo[self.find(b)]
                if subs is None:                 # still open: a loop back to it
                    _, src, out_pin = self.drivers[self.find(b)][0]
                    subs = leaf(("loop", self.find(b)), None, f"{src.name}/{out_pin} ({src.cell}, loop)")
            for key, ps, path in subs:
                out.setdefault(key, (key, ps, (f"{inst.name}/{a}..{pin} ({inst.cell})", path)))
        return list(out.values())

    def source(self, kind, what, pin=None) -> list:
        """A net's one driver, when it is not combinational kit logic."""
        if kind == "const":
            return leaf(what, frozenset() if what.value != "x" else None,
                        f"{what} ({'undefined ' * (what.value == 'x')}constant)")
        if kind == "port":
            port, key = self.port_of[what], ("port", what)
            if port in self.clocks:
                return leaf(key, None, f"{what} (clock port)")
            if port not in self.ins:
                return leaf(key, None, f"{what} (input port not in the spec)")
            return leaf(key, self.ins[port], f"{what} (input port, changes in {fmt(self.ins[port])})")
        inst, g = what, gate(what.cell)
        if g:                                    # a stage boundary: not traced further
            t = g[0].gate_type
            return leaf(("gate", inst.name), ring(t, t + 1),
                        f"{inst.name}/{pin} ({inst.cell}, type {t}, changes in {fmt(ring(t, t + 1))})")
        if self.kit[inst.cell].sequential:
            return leaf(("seq", inst.name), None, f"{inst.name}/{pin} ({inst.cell}, sequential)")
        return leaf(("tie", inst.name), frozenset(), f"{inst.name}/{pin} ({inst.cell}, constant)")

    def data(self, head, b, ok) -> list:
        """A line for each source of net b (None: unconnected) that changes
        outside the phases ok."""
        srcs = self.sources(b) if b is not None else leaf(None, None, "(unconnected)")
        return [" <- ".join([head] + steps(path)) for _, ps, path in srcs
                if ps is None or not ps <= ok]

    def clock(self, inst, want) -> list:
        """The one path from a clock pin back to its port, through buffers."""
        path, b, seen = [f"{inst.name}/{want} ({inst.cell}, takes {want})"], inst.pins.get(want), set()
        while True:
            root = None if b is None else self.find(b)
            drv = self.drivers.get(root, [])
            if b is None:
                path.append("(unconnected)")
            elif len(drv) != 1 or root in seen:
                why = ("loop" if root in seen else "several drivers" if drv else
                       "driven by an unknown cell" if self.maybe.get(root) else "undriven")
                path.append(f"net {b} ({why})")
            elif drv[0][0] == "const":
                path.append(f"{drv[0][1]} (constant)")
            elif drv[0][0] == "port":
                port = self.port_of[drv[0][1]]
                carries = self.clocks.get(port)
                if carries == want:
                    return []
                path.append(f"{drv[0][1]} ({'clock port, carries ' + carries if carries else 'not a clock port'})")
            else:
                _, src, pin = drv[0]
                kc = self.kit.get(src.cell)
                if kc and kc.buffer:
                    seen.add(root)
                    path.append(f"{src.name}/{kc.inputs[0]}..{pin} ({src.cell})")
                    b = src.pins.get(kc.inputs[0])
                    continue
                path.append(f"{src.name}/{pin} ({src.cell}, not a buffer)")
            return [" <- ".join(path)]

    def run(self):
        out, n_data, n_clock = list(self.problems), 0, 0
        for inst, spec, topo in self.gates:
            for i, pin in enumerate(topo.inputs, 1):
                ok = allowed(spec, i)
                out += self.data(f"{inst.name}/{pin} ({inst.cell}, type {spec.gate_type}, "
                                 f"may change in {fmt(ok)})", inst.pins.get(pin), ok)
            for pin in topo.clocks:
                out += self.clock(inst, pin)
            n_data, n_clock = n_data + len(topo.inputs), n_clock + len(topo.clocks)
        for port in self.mod.ports:
            if self.mod.dirs[port] != "output":
                continue
            for b in self.mod.bits(port):
                if port not in self.outs:
                    out.append(f"{b} (output port not in the spec)")
                    continue
                ok = self.outs[port]
                out += self.data(f"{b} (output port, may change in {fmt(ok)})", b, ok)
        if not self.gates:                       # nothing checked is no pass
            out.append(f"{self.mod.name}: no library cell to check")
        return out, (len(self.gates), n_data, n_clock)


def check(netlist_text: str, spec_dict: dict, top=None) -> list:
    """The violations of a netlist, one line each (empty: it passes)."""
    return Check(netlist_text, spec_dict, top).run()[0]


class _Parser(argparse.ArgumentParser):
    def error(self, message):                # one line through cli.run, not usage + exit
        raise SpecError(message)


def main(argv=None) -> int:
    ap = _Parser(prog="python3 -m afpg.phasecheck", description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="flat gate-level Verilog (the flow's 1_2_yosys.v, 6_final.v, ...)")
    ap.add_argument("--spec", required=True, help="block spec TOML (ports' clocks and phases)")
    ap.add_argument("--top", help="module to check (default: the only one, or the spec's design)")
    a = ap.parse_args(argv)
    if not pathlib.Path(KIT_LIB_TYP).exists():
        print(f"nokit: {KIT_LIB_TYP} not found", file=sys.stderr)
        return 1
    # a missing, empty or unreadable input is one line naming it (exit 1)
    try:
        text = need(a.netlist, "netlist").read_text()
    except UnicodeDecodeError as e:
        raise InputError(f"{a.netlist}: {e}") from None
    spec = blockspec.read(a.spec)
    try:
        violations, (cells, data, clocks) = Check(text, spec, a.top).run()
    except NetlistError as e:
        raise NetlistError(f"{a.netlist}: {e}") from None
    except SpecError as e:
        raise InputError(f"{a.spec}: {e}") from None
    for v in violations:
        print(f"phasecheck: {v}")
    if violations:
        print(f"phasecheck: {len(violations)} violation{'s' * (len(violations) != 1)} in {a.netlist}")
        return 1
    print(f"phasecheck: {a.netlist}: PASS ({cells} cells, {data} data pins, {clocks} clock pins checked)")
    return 0


if __name__ == "__main__":
    run(main)
