"""A small Liberty reader: enough of the syntax to read back what
afpg.liberty writes (and kit-style files), for the Verilog writer and the
checks. Groups keep their attributes in file order.

Nothing is skipped: a token the grammar does not expect, a character no
token holds, an unclosed string or comment, a file that ends inside a group
or holds text after the library's closing brace is a LibertyError (an
afpg.inputs.InputError) naming the file and line.

Numbers come out in ns and pF, whatever units the file states: `table` and
`number` scale each figure by the library's `time_unit` and
`capacitive_load_unit` (as OpenSTA applies them), so a file whose unit lines
change while its numbers stay describes other delays and loads to every
reader here. A reader that needs a unit the file does not state, or states
in a form not read here, gets a LibertyError naming it, never a guess."""
import bisect
import pathlib
import re
from dataclasses import dataclass, field

from ..inputs import InputError

_TOKEN = re.compile(r'(?P<skip>\s+|/\*.*?\*/|//[^\n]*|\\\n)'
                    r'|(?P<str>"(?:[^"\\\n]|\\.)*")'
                    r'|(?P<punct>[(){}:;,])'
                    r'|(?P<word>(?:[^\s(){}:;,"/\[\]]|\[[^\]\s"]*\]|/(?![*/]))+)'   # A[9:0] is one word
                    r'|(?P<bad>/\*|"|.)', re.S)
_NAME = re.compile(r"[A-Za-z_][\w.]*$")


class LibertyError(InputError):
    """A Liberty file that does not parse, or lacks a group a reader needs."""


class MissingGroup(LibertyError, KeyError):
    """Group.one found no group, or more than one, of the kind asked for."""
    __str__ = Exception.__str__


@dataclass
class Group:
    kind: str
    args: list
    attrs: list = field(default_factory=list)    # (name, value or [values])
    groups: list = field(default_factory=list)
    where: str = ""                               # "<file>:<line>" of its opening

    def attr(self, name, default=None):
        for n, v in self.attrs:
            if n == name:
                return v
        return default

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or g.args[:1] == [arg])]

    def one(self, kind, arg=None):
        found = self.find(kind, arg)
        if len(found) != 1:
            raise MissingGroup(f"{self.where}: {self.kind}({','.join(self.args)}) holds {len(found)} "
                               f"{kind}({arg or ''}) groups, one expected")
        return found[0]


class _Tokens:
    def __init__(self, text: str, source: str):
        self.source = source
        self.nl = [m.start() for m in re.finditer("\n", text)]
        self.toks = []                                # (kind, value, offset)
        for m in _TOKEN.finditer(text):
            kind = m.lastgroup
            if kind == "skip":
                continue
            if kind == "bad":
                what = {"/*": "a comment never closed", '"': "a string never closed"}.get(
                    m.group(0), f"character {m.group(0)!r}")
                raise self.error(m.start(), f"{what} (truncated or garbled)")
            v = m.group(0)
            self.toks.append((kind, v[1:-1] if kind == "str" else v, m.start()))
        self.end = len(text)
        self.pos = 0

    def where(self, offset: int) -> str:
        return f"{self.source}:{bisect.bisect_left(self.nl, offset) + 1}"

    def error(self, offset: int, msg: str) -> LibertyError:
        return LibertyError(f"{self.where(offset)}: {msg}")

    def peek(self, inside):
        if self.pos >= len(self.toks):
            raise self.error(self.end, f"the file ends inside {inside} (truncated)")
        return self.toks[self.pos]

    def take(self, inside):
        t = self.peek(inside)
        self.pos += 1
        return t

    def expect(self, value, inside):
        kind, v, off = self.take(inside)
        if kind != "punct" or v != value:
            raise self.error(off, f"expected '{value}' in {inside}, found {v!r}")
        return off


def _args(t: _Tokens, name: str) -> list:
    args, inside = [], f"the arguments of {name}"
    while True:
        kind, v, off = t.take(inside)
        if kind == "punct" and v == ")":
            return args
        if kind == "punct" and v != ",":
            raise t.error(off, f"expected a value, ',' or ')' in {inside}, found {v!r}")
        if kind != "punct":
            args.append(v)


def _body(t: _Tokens, g: Group) -> None:
    inside = f"{g.kind}({','.join(g.args)}) opened at {g.where}"
    while True:
        kind, name, off = t.take(inside)
        if kind == "punct" and name == "}":
            return
        if kind != "word" or not _NAME.match(name):
            raise t.error(off, f"expected an attribute or group name in {inside}, found {name!r}")
        kind2, v, off2 = t.take(inside)
        if kind2 == "punct" and v == ":":
            kind3, value, off3 = t.take(inside)
            if kind3 == "punct":
                raise t.error(off3, f"expected the value of {name}, found {value!r}")
            g.attrs.append((name, value))
            if t.peek(inside)[:2] == ("punct", ";"):
                t.pos += 1
            continue
        if kind2 != "punct" or v != "(":
            raise t.error(off2, f"expected ':' or '(' after {name}, found {v!r}")
        args = _args(t, name)
        if t.peek(inside)[:2] == ("punct", "{"):
            t.pos += 1
            sub = Group(name, args, where=t.where(off))
            _body(t, sub)
            g.groups.append(sub)
        else:
            g.attrs.append((name, args))
            if t.peek(inside)[:2] == ("punct", ";"):
                t.pos += 1


def parse(text: str, source: str = "<text>") -> Group:
    t = _Tokens(text, source)
    if not t.toks:
        raise LibertyError(f"{source}: empty (no Liberty text)")
    kind, v, off = t.take("the file")
    if v != "library":
        raise t.error(off, f"not a Liberty library (starts with {v!r})")
    t.expect("(", "the library line")
    args = _args(t, "library")
    if len(args) != 1:
        raise t.error(off, f"library takes one name, found {args}")
    t.expect("{", "the library line")
    lib = Group("library", args, where=t.where(off))
    _body(t, lib)
    if t.pos < len(t.toks):
        raise t.error(t.toks[t.pos][2], "text after the library's closing brace")
    return lib


def numbers(arg) -> list:
    """'values' / 'index_*' arguments -> floats (rows flattened row-major)."""
    if isinstance(arg, str):
        arg = [arg]
    return [float(x) for a in arg for x in a.replace(",", " ").split()]


# ---- units: every number a reader takes is in ns or pF -----------------------
TIME, CAP = "time", "capacitance"
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_BASE = {TIME: ("s", 1e-9), CAP: ("f", 1e-12)}         # the unit read, ns and pF in SI
# what each table's values and each template variable measure (Liberty's
# NLDM delay and constraint tables, the kinds afpg.liberty writes)
TABLE_QUANTITY = dict.fromkeys(("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "rise_constraint", "fall_constraint"), TIME)
VARIABLE_QUANTITY = {"input_net_transition": TIME, "constrained_pin_transition": TIME,
                     "related_pin_transition": TIME, "total_output_net_capacitance": CAP}
ATTR_QUANTITY = {**dict.fromkeys(("capacitance", "rise_capacitance", "fall_capacitance",
                                  "min_capacitance", "max_capacitance", "default_max_capacitance",
                                  "default_input_pin_cap", "default_inout_pin_cap",
                                  "default_output_pin_cap"), CAP),
                 **dict.fromkeys(("max_transition", "default_max_transition"), TIME)}
_UNIT = re.compile(r"\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)\s*([fpnum]?)([a-z]+)\s*$")


def _unit(text: str, quantity: str):
    """'10ps' -> 0.01 (ns), '1pf' -> 1.0 (pF); None when `text` is no such unit."""
    m = _UNIT.match(text.lower())
    symbol, canonical = _BASE[quantity]
    if not m or m.group(3) != symbol or float(m.group(1)) <= 0:
        return None
    return float(m.group(1)) * _SI[m.group(2)] / canonical


def units(lib: Group) -> dict:
    """{TIME: ns per unit of the file, CAP: pF per unit of the file}, from
    the library's time_unit ("1ns", "10ps", ...) and capacitive_load_unit
    (1,pf), (1,ff), ...; a library that lacks either, or states it in a form
    not read here, is a LibertyError naming it."""
    if lib.kind != "library":
        raise LibertyError(f"{lib.where}: {lib.kind}({','.join(lib.args)}) is not a library: "
                           f"its units are unknown")
    t, c = lib.attr("time_unit"), lib.attr("capacitive_load_unit")
    where = f"{lib.where}: library({','.join(lib.args)})"
    if t is None or c is None:
        missing = " and ".join(n for n, v in (("time_unit", t), ("capacitive_load_unit", c)) if v is None)
        raise LibertyError(f"{where} states no {missing}: its numbers have no known unit")
    time = _unit(t, TIME) if isinstance(t, str) else None
    cap = _unit("".join(c), CAP) if isinstance(c, list) and len(c) == 2 else None
    if time is None:
        raise LibertyError(f"{where}: time_unit {t!r} is not a unit of time (1ps ... 1ns)")
    if cap is None:
        raise LibertyError(f"{where}: capacitive_load_unit {c!r} is not a capacitance (n,ff) or (n,pf)")
    return {TIME: time, CAP: cap}


def number(g: Group, name: str, lib: Group) -> float:
    """The attribute `name` of `g` as one number, in ns or pF for a time or a
    capacitance (ATTR_QUANTITY); a LibertyError when it is absent or no number."""
    v = g.attr(name)
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise LibertyError(f"{g.where}: {g.kind}({','.join(g.args)}) has no number {name} "
                           f"({v!r})") from None
    q = ATTR_QUANTITY.get(name)
    return x * units(lib)[q] if q else x


def table(g: Group, lib: Group) -> dict:
    """A table group -> {'index_1': [...], 'index_2': [...], 'values': [[...]]}
    in ns and pF; indices the group does not carry come from its template in
    `lib`, which also says what each index measures. A value that is no
    number, a count of values that does not fill the indices, a template that
    is not there or a table or variable of no known quantity is a
    LibertyError naming the group."""
    name = f"{g.where}: {g.kind}({','.join(g.args)})"
    found = [t for t in lib.groups if t.kind == "lu_table_template" and t.args == g.args]
    if g.args != ["scalar"] and len(found) != 1:
        raise LibertyError(f"{name}: {len(found)} lu_table_template({','.join(g.args)}) in the "
                           f"library, one expected")
    tpl = found[0] if found else None
    get = lambda k: g.attr(k) or (tpl.attr(k) if tpl else None) or []
    try:
        idx1 = numbers(get("index_1"))
        idx2 = numbers(get("index_2"))
        vals = numbers(g.attr("values") or [])
    except ValueError as e:
        raise LibertyError(f"{name}: {e}") from None
    n2 = len(idx2) or 1
    want = len(idx1) * n2 if idx1 else None
    if not vals or (want is not None and len(vals) != want):
        raise LibertyError(f"{name} holds {len(vals)} values, "
                           f"its indices {want if want is not None else 'at least one'}")
    scale = units(lib)
    if g.kind not in TABLE_QUANTITY:
        raise LibertyError(f"{name}: a {g.kind} table is not one read here (no known unit)")

    def scaled(k, idx):
        if not idx:
            return idx
        var = tpl.attr(f"variable_{k}") if tpl else None
        if var not in VARIABLE_QUANTITY:
            raise LibertyError(f"{name}: index_{k} measures {var!r} (template "
                               f"{','.join(g.args)}), no known unit")
        return [x * scale[VARIABLE_QUANTITY[var]] for x in idx]
    v = scale[TABLE_QUANTITY[g.kind]]
    rows = [[x * v for x in vals[i:i + n2]] for i in range(0, len(vals), n2)]
    return {"index_1": scaled(1, idx1), "index_2": scaled(2, idx2), "values": rows}


def constraint_tables(cell: Group, pin: str, lib: Group) -> dict:
    """(timing_type, rise/fall_constraint) -> (related pin, table in ns) of
    an input pin of `cell` in the library `lib`."""
    out = {}
    for t in cell.one("pin", pin).find("timing"):
        for cons in ("rise_constraint", "fall_constraint"):
            if t.find(cons):
                out[(t.attr("timing_type"), cons)] = (t.attr("related_pin"), table(t.one(cons), lib))
    return out


def table_max(tab: dict) -> float:
    return max(v for row in tab["values"] for v in row)


def read(path) -> Group:
    """The library in `path`; FileNotFoundError when it is not there,
    LibertyError when it is empty, not text or does not parse."""
    try:
        text = pathlib.Path(path).read_text()
    except UnicodeDecodeError as e:
        raise LibertyError(f"{path}: not text ({e})") from None
    return parse(text, str(path))
