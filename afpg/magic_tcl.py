"""Magic writer: turns afpg.layout geometry into a Tcl script, runs Magic in
batch, checks the result and puts .mag / .gds / Tcl under build/<cell>/.

Magic exits 0 even when a command fails, so the script prints its own
AFPG markers and this module insists on seeing them. Everything is written to a
temporary directory first and moved in place only when all checks pass, so a
failed run leaves no half-written views behind.
"""
import os
import pathlib
import shutil
import subprocess
import tempfile
import time
from . import tech

# Paint order: a later type may replace an earlier one where they overlap
# (contacts over diffusion, channels over diffusion), never the reverse.
PAINT_ORDER = ("nwell", "ndiff", "pdiff", "psd", "nsd", "nmos", "pmos", "poly",
               "ndc", "pdc", "psc", "nsc", "pc", "m1")


def _um(v: int) -> str:
    return f"{v / 1000:.3f}um"


def _box(x1, y1, x2, y2) -> str:
    return f"box {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)}"


def tcl_text(geo) -> str:
    """The Magic script; paths are relative to the directory Magic runs in."""
    c = geo.cell
    out = [f"# {c}: written by afpg.magic_tcl from afpg.layout geometry",
           'puts "AFPG start"',
           f"load {c}", "snap internal", "drc off"]
    order = {l: i for i, l in enumerate(PAINT_ORDER)}
    unknown = {r.layer for r in geo.rects} - set(order)
    if unknown:
        raise ValueError(f"layers without a paint order: {sorted(unknown)}")
    for r in sorted(geo.rects, key=lambda r: order[r.layer]):   # stable: keeps data order
        out += [_box(r.x1, r.y1, r.x2, r.y2), f"paint {r.layer}"]
    # Placement box: cifoutput writes it as prBoundary (189/4)
    out += [_box(0, 0, geo.width, geo.height), "property FIXED_BBOX [box values]"]
    # Mask hints: cifoutput ORs them into its layer (`mask-hints PSD` in the
    # kit's cifout style). Magic 8.3 reads the values in the current units
    # (here microns, not internal units): spell them out in um.
    for layer in sorted({r.layer for r in geo.hints}):
        vals = [_um(v) for r in geo.hints if r.layer == layer for v in (r.x1, r.y1, r.x2, r.y2)]
        out += [f"property MASKHINTS_{layer} {' '.join(vals)}"]
    index = {p: i + 1 for i, p in enumerate(geo.ports)}
    for p in geo.pins:
        r = p.rect
        out += [_box(r.x1, r.y1, r.x2, r.y2), f"label {p.name} c m1",
                f"port make {index[p.name]}",
                f"port class {p.direction.lower()}",
                f"port use {p.use.lower()}"]
    out += ['puts "AFPG painted"',
            "drc on", "drc style drc(full)", "select top cell", "drc check", "drc catchup",
            'puts "AFPG magic_drc [drc listall count total]"',
            f"save {c}", "gds datestamp 0", f"gds write {c}.gds",
            'puts "AFPG done"', "quit -noprompt"]
    return "\n".join(out) + "\n"


def run_magic(script: pathlib.Path, cwd: pathlib.Path) -> str:
    """Run a Magic Tcl script in batch; return stdout+stderr. Raises if the
    AFPG done marker is missing (Magic itself always exits 0)."""
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.MAGICRC), script.name]
    p = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True,
                       text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    log = p.stdout + p.stderr
    (cwd / (script.stem + ".log")).write_text(log)
    if p.returncode != 0 or "AFPG done" not in log:
        tail = "\n".join(log.splitlines()[-15:])
        raise RuntimeError(f"magic failed on {script} (rc {p.returncode}):\n{tail}")
    return log


def marker(log: str, name: str) -> str:
    for line in log.splitlines():
        if line.startswith(f"AFPG {name} "):
            return line.split(None, 2)[2].strip()
    raise RuntimeError(f"magic log has no AFPG {name} marker")


def check_gds(gds: pathlib.Path, geo) -> list:
    """What the GDS must carry for the flow: prBoundary = cell box, and every
    pin as Metal1.pin (8/2) with a Metal1.text (8/25) label inside it."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(geo.cell)
    if top is None:
        return [f"no cell {geo.cell} in {gds}"]
    nm = lambda v: int(round(v * ly.dbu * 1000))
    problems = []
    bnd = [s.box for s in top.shapes(ly.layer(*tech.LAYERS["prBoundary"])).each() if s.is_box()]
    want = (0, 0, geo.width, geo.height)
    if [(nm(b.left), nm(b.bottom), nm(b.right), nm(b.top)) for b in bnd] != [want]:
        problems.append(f"prBoundary is {bnd}, want one box {want}")
    pins = {(nm(s.box.left), nm(s.box.bottom), nm(s.box.right), nm(s.box.top))
            for s in top.shapes(ly.layer(*tech.LAYERS["Metal1.pin"])).each() if s.is_box()}
    texts = [(s.text.string, nm(s.text.x), nm(s.text.y))
             for s in top.shapes(ly.layer(*tech.LAYERS["Metal1.text"])).each() if s.is_text()]
    for p in geo.pins:
        r = (p.rect.x1, p.rect.y1, p.rect.x2, p.rect.y2)
        if r not in pins:
            problems.append(f"pin {p.name}: no Metal1.pin box {r}")
        if not any(t == p.name and r[0] <= x <= r[2] and r[1] <= y <= r[3] for t, x, y in texts):
            problems.append(f"pin {p.name}: no Metal1.text label inside {r}")
    return problems


def make_layout(geo, build="build") -> dict:
    """Write Tcl, run Magic, check, and move .mag/.gds/Tcl to build/<cell>/."""
    t0 = time.time()
    dest = pathlib.Path(build) / geo.cell
    dest.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".layout-", dir=dest) as tmp:
        tmp = pathlib.Path(tmp)
        script = tmp / f"{geo.cell}.tcl"
        script.write_text(tcl_text(geo))
        log = run_magic(script, tmp)
        drc = int(marker(log, "magic_drc"))
        gds = tmp / f"{geo.cell}.gds"
        problems = check_gds(gds, geo)
        if problems:
            raise RuntimeError("GDS check failed:\n  " + "\n  ".join(problems))
        (dest / "layout").mkdir(exist_ok=True)
        shutil.move(str(script), dest / "layout" / script.name)
        shutil.move(str(tmp / f"{geo.cell}.log"), dest / "layout" / f"{geo.cell}.log")
        for suffix in (".mag", ".gds"):
            os.replace(tmp / f"{geo.cell}{suffix}", dest / f"{geo.cell}{suffix}")
    return {"gds": dest / f"{geo.cell}.gds", "magic_drc": drc, "seconds": time.time() - t0}
