"""A small Liberty reader: enough of the syntax to read back what
afpg.liberty writes (and kit-style files), for the Verilog writer and the
checks. Groups keep their attributes in file order."""
import re
from dataclasses import dataclass, field

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: list = field(default_factory=list)    # (name, value or [values])
    groups: list = field(default_factory=list)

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
            raise KeyError(f"{self.kind}({','.join(self.args)}): {len(found)} {kind}({arg or ''}) groups")
        return found[0]


def _tokens(text):
    for m in _TOKEN.finditer(text):
        t = m.group(0)
        if t.isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n":
            continue
        yield t[1:-1] if t.startswith('"') else t


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    pos = 0

    def body(g):
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]; pos += 1
            if toks[pos] == ":":
                g.attrs.append((name, toks[pos + 1])); pos += 2
                if toks[pos] == ";":
                    pos += 1
                continue
            assert toks[pos] == "(", f"expected ( after {name}, got {toks[pos]}"
            pos += 1
            args = []
            while toks[pos] != ")":
                if toks[pos] != ",":
                    args.append(toks[pos])
                pos += 1
            pos += 1
            if toks[pos] == "{":
                pos += 1
                sub = Group(name, args)
                body(sub)
                g.groups.append(sub)
            else:
                g.attrs.append((name, args))
                if toks[pos] == ";":
                    pos += 1
        pos += 1

    assert toks[0] == "library" and toks[1] == "(", "not a Liberty library"
    lib = Group("library", [toks[2]])
    pos = 5  # library ( name ) {
    body(lib)
    return lib


def numbers(arg) -> list:
    """'values' / 'index_*' arguments -> floats (rows flattened row-major)."""
    if isinstance(arg, str):
        arg = [arg]
    return [float(x) for a in arg for x in a.replace(",", " ").split()]


def table(g: Group, lib: Group = None) -> dict:
    """A table group -> {'index_1': [...], 'index_2': [...], 'values': [[...]]};
    indices the group does not carry come from its template in `lib`."""
    tpl = None
    if lib is not None and g.args:
        found = [t for t in lib.groups if t.kind == "lu_table_template" and t.args == g.args]
        tpl = found[0] if found else None
    get = lambda k: g.attr(k) or (tpl.attr(k) if tpl else None) or []
    idx1 = numbers(get("index_1"))
    idx2 = numbers(get("index_2"))
    vals = numbers(g.attr("values"))
    n2 = len(idx2) or 1
    rows = [vals[i:i + n2] for i in range(0, len(vals), n2)]
    return {"index_1": idx1, "index_2": idx2, "values": rows}


def constraint_tables(cell: Group, pin: str) -> dict:
    """(timing_type, rise/fall_constraint) -> (related pin, table) of an input pin."""
    out = {}
    for t in cell.one("pin", pin).find("timing"):
        for cons in ("rise_constraint", "fall_constraint"):
            if t.find(cons):
                out[(t.attr("timing_type"), cons)] = (t.attr("related_pin"), table(t.one(cons)))
    return out


def table_max(tab: dict) -> float:
    return max(v for row in tab["values"] for v in row)


def read(path) -> Group:
    with open(path) as f:
        return parse(f.read())
