"""The release tree: the views of every library cell gathered per view, as a
kit's libs.ref/<library>/<view>/ holds them.

    python3 -m afpg.release --out lib            refresh the committed tree
    python3 -m afpg.release --out build/release  a fresh tree for the checks

LEF and CDL are written from the description; Liberty and Verilog are gathered
from the characterized build views (build/<cell>/), the GDS from the cells'
layouts (gds/ is ignored by git: a tree for the flow, never committed).
Every view is read before any is written: a cell without a view, or a view
that does not read, fails the run (exit 1, one line naming each) and
leaves the tree as it was.
"""
import argparse
import pathlib

from . import cdl, lef, liberty, tech, topology, verilog
from .inputs import read_gds
from .spec import LIBRARY

LIBNAME = "afpg_stdcell"


def cdl_library() -> str:
    return "\n".join(cdl.cdl_text(topology.build(s)) for s in LIBRARY)


def gds_layout(build: pathlib.Path):
    """One layout of every library cell, from the cells' GDS files."""
    import klayout.db as db
    lib = db.Layout()
    lib.dbu = 0.001
    for s in LIBRARY:
        src = read_gds(build / s.name / f"{s.name}.gds", s.name)
        lib.create_cell(s.name).copy_tree(src.cell(s.name))
    return lib


def write_gds(path: pathlib.Path, lib) -> pathlib.Path:
    """The layout without timestamps (deterministic)."""
    import klayout.db as db
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write(str(path), opt)
    return path


def missing_views(build: pathlib.Path) -> list:
    """The build views a release gathers that are not there."""
    want = [liberty.cell_lib_path(s.name, c, build) for s in LIBRARY for c in tech.CORNERS]
    want += [verilog.model_path(s.name, build) for s in LIBRARY]
    want += [build / s.name / f"{s.name}.gds" for s in LIBRARY]
    return [str(p) for p in want if not p.is_file()]


def write(out: pathlib.Path, build=pathlib.Path("build")) -> list:
    """Every view read and checked first, then written: a release that lacks
    a cell's view, or holds one that does not read, writes nothing."""
    missing = missing_views(build)
    if missing:
        raise FileNotFoundError(f"missing input {', '.join(missing)} (make the cells' views first)")
    texts = {out / "lef" / f"{LIBNAME}.lef": lef.lef_text(LIBRARY),
             out / "cdl" / f"{LIBNAME}.cdl": cdl_library()}
    for corner in tech.CORNERS:
        texts[out / "lib" / f"{liberty.library_name(corner)}.lib"] = liberty.release_text(corner, build)
    texts[out / "verilog" / f"{LIBNAME}.v"] = verilog.release_text(build)
    gds = gds_layout(build)
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(texts) + [write_gds(out / "gds" / f"{LIBNAME}.gds", gds)]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m afpg.release")
    ap.add_argument("--out", default="lib")
    a = ap.parse_args(argv)
    for p in write(pathlib.Path(a.out)):
        print(f"[release] {p}")
    return 0


if __name__ == "__main__":
    from .cli import run
    run(main, kit=True)
