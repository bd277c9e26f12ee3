"""Magic extraction of a cell layout.

    python3 -m afpg.extract <cell>                    (from build/<cell>/<cell>.mag)
    python3 -m afpg.extract <cell> --gds X.gds --out DIR   (any GDS, e.g. a damaged copy)

Writes <out>/<cell>.lvs.spice (ext2spice lvs: devices and connectivity) and
<out>/<cell>.pex.spice (cthresh 0 coupling/ground caps, extresist series
resistance, top cell as a subcircuit). The subcircuit port order is rewritten
to afpg.topology's port order; a port missing from the layout (a damaged copy)
is reported and the netlist still written (exit 2).
Default out: build/<cell>/ext/.

Every requested part must succeed: a missing or unreadable layout, Magic
missing, killed or stopped early, extresist failing, or a netlist without the
cell's subcircuit, devices or (pex) resistors is one line naming the part,
exit 1, and nothing written (both netlists are moved in place only together).
The pex netlist must also carry capacitance on every net a device touches
(afpg.extract_check).
"""
import pathlib
import re
import shutil
import tempfile
import time
from .extract_check import check
from .inputs import InputError, need, read_gds
from .magic_tcl import run_magic
from .spec import parse_name
from .topology import build


def _load_lines(cell: str, gds) -> list:
    if gds:
        # Ports come from the Metal1.pin/text pairs of the GDS
        return ["gds readonly true", "gds rescale false", f"gds read {gds}", f"load {cell}"]
    return [f"load {cell}"]


def lvs_tcl(cell: str, gds=None) -> str:
    return "\n".join(['puts "AFPG start"'] + _load_lines(cell, gds) + [
        "select top cell", "extract no all", "extract all",
        "ext2spice lvs", f"ext2spice -o {cell}.lvs.spice",
        'puts "AFPG done"', "quit -noprompt"]) + "\n"


def pex_tcl(cell: str, gds=None) -> str:
    return "\n".join(['puts "AFPG start"'] + _load_lines(cell, gds) + [
        "select top cell", "extract all",
        # extresist needs the .sim view; a failure ends the run before any
        # netlist is written (_magic names it from the marker)
        "ext2sim labels on", "ext2sim",
        "extresist tolerance 10",
        'if {[catch {extresist all} err]} {puts "AFPG extresist failed: $err"; quit -noprompt}',
        'puts "AFPG extresist ok"',
        "ext2spice cthresh 0", "ext2spice rthresh 0",
        "ext2spice subcircuit top on",
        "ext2spice extresist on",
        f"ext2spice -o {cell}.pex.spice",
        'puts "AFPG done"', "quit -noprompt"]) + "\n"


def canonical_caps(text: str) -> str:
    """Capacitor cards in one form: Magic lists the same coupling and ground
    capacitors in a different order (and numbering) from run to run, and a
    coupling card's two nodes in either order (a capacitor has no sense). So
    each card's two nodes are put in name order, the cards sorted by nodes and
    value, and numbered again in the places they held. (A card that does not
    read is refused before, by afpg.extract_check, on Magic's own text.)"""
    lines = text.splitlines()
    at = [i for i, l in enumerate(lines) if re.match(r"C\S*\s", l)]
    cards = [sorted(lines[i].split()[1:3]) + lines[i].split()[3:] for i in at]
    for k, (i, rest) in enumerate(zip(at, sorted(cards))):
        lines[i] = " ".join([f"C{k}"] + rest)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def reorder_ports(text: str, cell: str, ports: tuple):
    """Put the top subcircuit's pins in `ports` order (positional in SPICE).
    Returns (text, missing, extra): ports the layout lacks are left out and
    unknown ones appended, so a damaged copy still yields a netlist to compare."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if re.match(rf"\.subckt\s+{re.escape(cell)}\b", ln, re.I):
            j = i + 1                      # join continuation lines of the header
            while j < len(lines) and lines[j].startswith("+"):
                j += 1
            got = " ".join([lines[i]] + [l[1:] for l in lines[i + 1:j]]).split()[2:]
            missing = [p for p in ports if p not in got]
            extra = [p for p in got if p not in ports]
            order = [p for p in ports if p in got] + extra
            lines[i:j] = [f".subckt {cell} {' '.join(order)}"]
            return "\n".join(lines) + "\n", missing, extra
    raise InputError(f"no .subckt {cell} in the extracted netlist")


def _magic(script: pathlib.Path, run: pathlib.Path) -> str:
    """magic_tcl.run_magic, its failure as one line: the part the script
    reports failed (`AFPG <part> failed: <why>`), else the run cut short."""
    try:
        return run_magic(script, run)
    except RuntimeError as e:
        logf = run / (script.stem + ".log")
        lines = [l.strip() for l in logf.read_text().splitlines() if l.strip()] if logf.exists() else []
        for line in lines:
            if line.startswith("AFPG ") and " failed: " in line:
                part, why = line[5:].split(" failed: ", 1)
                raise InputError(f"magic: {part} failed on {script.name}: {why}") from None
        rc = re.search(r"\(rc (-?\d+)\)", str(e))
        last = repr(lines[-1][:120]) if lines else "no output"
        raise InputError(f"magic exited {rc.group(1) if rc else '?'} on {script.name}, killed or "
                         f"stopped before its end after {len(lines)} lines; last: {last}") from None


def _first_missing(folder: pathlib.Path):
    """The outermost folder of `folder` that does not exist yet (None if it does)."""
    top = None
    while not folder.exists():
        top, folder = folder, folder.parent
    return top


def extract(cell: str, out, gds=None, build_dir="build") -> dict:
    spec = parse_name(cell)
    top = build(spec)
    out = pathlib.Path(out)
    src = None
    if gds:
        gds = need(gds, "the GDS to extract").resolve()
        read_gds(gds, cell)    # readable, and holds the cell: Magic would load an empty one
    else:
        src = need(pathlib.Path(build_dir) / cell / f"{cell}.mag",
                   f"run python3 -m afpg.layout {cell} first")
    if shutil.which("magic") is None:
        raise FileNotFoundError("magic not found on PATH")
    made = _first_missing(out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        return _extract(cell, top, out, src, gds)
    except BaseException:
        if made is not None:
            shutil.rmtree(made, ignore_errors=True)
        raise


def _extract(cell, top, out, src, gds) -> dict:
    t0 = time.time()
    res = {}
    with tempfile.TemporaryDirectory(prefix=".ext-", dir=out) as tmp:
        tmp = pathlib.Path(tmp)
        for kind, tcl in (("lvs", lvs_tcl), ("pex", pex_tcl)):
            run = tmp / kind
            run.mkdir()
            if src:
                shutil.copy(src, run / src.name)
            script = run / f"{cell}.{kind}.tcl"
            script.write_text(tcl(cell, gds))
            _magic(script, run)
            net = run / f"{cell}.{kind}.spice"
            if not net.exists():
                raise InputError(f"magic wrote no {net.name} from {gds or src}")
            text = net.read_text()
            check(text, kind, net.name, gds or src)
            text, missing, extra = reorder_ports(canonical_caps(text), cell, top.ports)
            res["port_problems"] = (f"missing ports {missing} " if missing else "") + \
                (f"extra ports {extra}" if extra else "")
            res[kind] = out / net.name
            (tmp / net.name).write_text(text)
        for kind in ("lvs", "pex"):
            (tmp / res[kind].name).replace(res[kind])
    res["seconds"] = time.time() - t0
    return res


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m afpg.extract")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="extract this GDS instead of build/<cell>/<cell>.mag")
    ap.add_argument("--out", help="output directory (default build/<cell>/ext)")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    try:
        r = extract(a.cell, a.out or f"{a.build}/{a.cell}/ext", a.gds, a.build)
    except (FileNotFoundError, InputError, RuntimeError) as e:
        raise SystemExit(f"afpg.extract: {e}")
    print(f"extract {a.cell}: {r['lvs']}, {r['pex']} (extresist on), {r['seconds']:.1f} s")
    if r["port_problems"]:
        print(f"extract {a.cell}: WARNING {r['port_problems']}")
    return 2 if r["port_problems"] else 0


if __name__ == "__main__":
    from .cli import run
    run(main, kit=True)
