"""Reader for flat structural gate-level Verilog, as Yosys `write_verilog`
(the flow's 1_2_yosys.v) and OpenROAD `write_verilog` (6_final.v) write it.

Only what those writers emit is understood: modules, input/output/wire
declarations (with or without a range, ANSI or not), instances with named
connections `.P(net)`, bit-selects, escaped identifiers, sized constants and
`assign a = b;`. Anything else (concatenations, positional connections,
parameters, behavioural code) is rejected with its line number rather than
guessed at, since a net read wrongly would make the phase check silently
wrong.

Every signal is reduced to single bits: a net bit is its name (`n`, `bus[3]`;
an escaped identifier that is a plain one loses its backslash, as Verilog
equates `\\n ` with `n`; `\\a[0] ` keeps it: it is not bit 0 of `a`), a
constant bit is a Const."""
import re
from dataclasses import dataclass, field

from .inputs import InputError


class NetlistError(InputError):
    """Verilog this reader does not understand: an unusable input (exit 1)."""


@dataclass(frozen=True)
class Const:
    value: str                      # "0", "1", or "x" (x and z: undefined)

    def __str__(self):
        return f"1'b{self.value}"


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)     # pin -> bit, or None if left open


@dataclass
class Module:
    name: str
    line: int
    ports: list = field(default_factory=list)    # port names, header order
    dirs: dict = field(default_factory=dict)     # port name -> "input"/"output"
    ranges: dict = field(default_factory=dict)   # name -> (msb, lsb) or None
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)  # (lhs bit, rhs bit, line)

    def bits(self, name):
        """The bits of a declared signal, MSB first."""
        r = self.ranges.get(name)
        if r is None:
            return [name]
        step = -1 if r[0] >= r[1] else 1
        return [f"{name}[{i}]" for i in range(r[0], r[1] + step, step)]


TOKEN = re.compile(r"""
    (?P<space>\s+) | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\)|`[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+ | \d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]:;,.=#{}])
""", re.S | re.X)

DECLS = ("input", "output", "inout", "wire", "supply0", "supply1", "tri")


def tokens(text):
    """(kind, text, line) triples; comments, attributes and compiler
    directives dropped."""
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise NetlistError(f"line {line}: cannot read {text[pos:pos + 20].split()[0]!r}")
        kind = m.lastgroup
        if kind == "escaped":        # \n equals n; \a[0] is a name, not bit 0 of a
            name = m.group()[1:]
            out.append(("ident", name if re.fullmatch(r"[A-Za-z_][\w$]*", name) else m.group(), line))
        elif kind not in ("space", "comment"):
            out.append((kind, m.group(), line))
        line += m.group().count("\n")
        pos = m.end()
    return out


def const_bits(text, line):
    """A sized constant as bits, MSB first (x and z both read as x)."""
    m = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", text)
    width, base, digits = m.group(1), m.group(2).lower(), m.group(3).replace("_", "")
    if not width or int(width) == 0 or not digits:
        raise NetlistError(f"line {line}: constant {text!r} has no width or no value")
    radix, per = {"b": (2, 1), "o": (8, 3), "h": (16, 4), "d": (10, 0)}[base]
    try:
        if base == "d":
            bits = "x" if digits in "xXzZ?" else bin(int(digits))[2:]
        else:
            bits = "".join("x" * per if c in "xXzZ?" else bin(int(c, radix))[2:].zfill(per)
                           for c in digits)
    except ValueError:
        raise NetlistError(f"line {line}: cannot read constant {text!r}") from None
    bits = bits.rjust(int(width), "x" if bits[0] == "x" else "0")[-int(width):]
    return [Const(b) for b in bits]


class Parser:
    def __init__(self, text):
        self.toks = tokens(text)
        self.i = 0

    def peek(self, k=0):
        j = self.i + k
        return self.toks[j] if j < len(self.toks) else ("eof", "end of file", self.toks[-1][2] if self.toks else 1)

    def take(self, want=None):
        tok = self.peek()
        if want is not None and tok[1] != want and tok[0] != want:
            what = {"ident": "a name", "number": "a number"}.get(want, repr(want))
            raise NetlistError(f"line {tok[2]}: expected {what}, found {tok[1]!r}")
        self.i += 1
        return tok

    def fail(self, what):
        raise NetlistError(f"line {self.peek()[2]}: {what}")

    def modules(self):
        mods = {}
        while self.peek()[0] != "eof":
            if self.peek()[1] != "module":
                self.fail(f"expected 'module', found {self.peek()[1]!r}")
            m = self.module()
            mods[m.name] = m
        return mods

    def range_(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = self.index()
        self.take(":")
        lsb = self.index()
        self.take("]")
        return msb, lsb

    def index(self):
        word = self.take("number")[1]
        if not word.isdigit():
            self.fail(f"expected a bit index, found {word!r}")
        return int(word)

    def declare(self, m, kind, names_until):
        """One declaration: kind [wire] [range] name, name ... up to ';' (or,
        in an ANSI header, up to the next direction keyword or ')')."""
        if kind == "inout":
            self.fail("inout ports are not supported")
        if self.peek()[1] == "wire":
            self.take()
        rng = self.range_()
        while True:
            name, line = self.take("ident")[1:]
            if kind in ("input", "output"):
                if name not in m.ports:
                    m.ports.append(name)
                m.dirs[name] = kind
            if rng is not None or name not in m.ranges:   # Yosys repeats a port as a wire
                m.ranges[name] = rng
            if kind.startswith("supply"):                 # a supply net is a constant
                m.assigns += [(b, Const(kind[-1]), line) for b in m.bits(name)]
            if self.peek()[1] != "," or self.peek(1)[1] in DECLS:
                break
            self.take(",")
        if names_until == ";":
            self.take(";")

    def module(self):
        line = self.take("module")[2]
        m = Module(self.take("ident")[1], line)
        if self.peek()[1] == "#":
            self.fail("module parameters are not supported")
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                if self.peek()[1] in ("input", "output", "inout"):
                    self.declare(m, self.take()[1], ")")
                else:
                    m.ports.append(self.take("ident")[1])
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while True:
            kind, word, line = self.peek()
            if word == "endmodule":
                self.take()
                for p in m.ports:
                    if p not in m.dirs:
                        raise NetlistError(f"line {m.line}: port {p} of {m.name} has no direction")
                return m
            if word in DECLS:
                self.take()
                self.declare(m, word, ";")
            elif word == "assign":
                self.take()
                while True:
                    lhs = self.expr(m)
                    self.take("=")
                    rhs = self.expr(m)
                    if len(lhs) != len(rhs):
                        self.fail(f"assign of {len(rhs)} bits to {len(lhs)} bits")
                    m.assigns += [(a, b, line) for a, b in zip(lhs, rhs)]
                    if self.peek()[1] != ",":
                        break
                    self.take(",")
                self.take(";")
            elif kind == "ident":
                m.instances.append(self.instance(m))
            else:
                self.fail(f"unexpected {word!r} in module {m.name}")

    def instance(self, m):
        cell, line = self.take("ident")[1:]
        if self.peek()[1] == "#":
            self.fail(f"parameters on instance of {cell} are not supported")
        kind, name, _ = self.take()
        if kind != "ident":
            self.fail(f"expected an instance name after {cell!r}, found {name!r}")
        if self.peek()[1] == "[":
            self.fail("instance arrays are not supported")
        inst = Instance(cell, name, line)
        self.take("(")
        while self.peek()[1] != ")":
            if self.peek()[1] != ".":
                self.fail(f"positional connection on {name}: only .PIN(net) is supported")
            self.take(".")
            pin = self.take("ident")[1]
            if pin in inst.pins:
                self.fail(f"{name}/{pin} connected twice")
            self.take("(")
            if self.peek()[1] == ")":
                inst.pins[pin] = None
            else:
                bits = self.expr(m)
                if len(bits) != 1:
                    self.fail(f"{name}/{pin}: {len(bits)} bits on a one-bit pin")
                inst.pins[pin] = bits[0]
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return inst

    def expr(self, m):
        """A net, a bit- or part-select of one, or a sized constant, as bits."""
        kind, word, line = self.take()
        if kind == "number":
            if word.isdigit():
                self.fail(f"unsized constant {word!r}")
            return const_bits(word, line)
        if word == "{":
            self.fail("concatenations are not supported")
        if kind != "ident":
            self.fail(f"expected a net, found {word!r}")
        if self.peek()[1] != "[":
            return m.bits(word)
        self.take("[")
        hi = self.index()
        if self.peek()[1] == ":":
            self.take(":")
            lo = self.index()
            self.take("]")
            step = -1 if hi >= lo else 1
            return [f"{word}[{i}]" for i in range(hi, lo + step, step)]
        self.take("]")
        return [f"{word}[{hi}]"]


def read(text: str) -> dict:
    """Module name -> Module, for every module of the text."""
    return Parser(text).modules()
