"""The release tree: the views of every library cell gathered per view, as a
kit's libs.ref/<library>/<view>/ holds them.

    python3 -m afpg.release --out lib            refresh the committed tree
    python3 -m afpg.release --out build/release  a fresh tree for the checks

LEF and CDL are written from the description; Liberty and Verilog are gathered
from the characterized build views (build/<cell>/), the GDS from the cells'
layouts (gds/ is ignored by git: a tree for the flow, never committed).
"""
import argparse
import pathlib

from . import cdl, lef, liberty, tech, topology, verilog
from .spec import LIBRARY

LIBNAME = "afpg_stdcell"


def cdl_library() -> str:
    return "\n".join(cdl.cdl_text(topology.build(s)) for s in LIBRARY)


def write_gds(path: pathlib.Path, build: pathlib.Path) -> pathlib.Path:
    """One GDS of every library cell, without timestamps (deterministic)."""
    import klayout.db as db
    lib = db.Layout()
    lib.dbu = 0.001
    for s in LIBRARY:
        src = db.Layout()
        src.read(str(build / s.name / f"{s.name}.gds"))
        lib.create_cell(s.name).copy_tree(src.cell(s.name))
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write(str(path), opt)
    return path


def write(out: pathlib.Path, build=pathlib.Path("build")) -> list:
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "cdl").mkdir(parents=True, exist_ok=True)
    written = [out / "lef" / f"{LIBNAME}.lef", out / "cdl" / f"{LIBNAME}.cdl"]
    written[0].write_text(lef.lef_text(LIBRARY))
    written[1].write_text(cdl_library())
    for corner in tech.CORNERS:
        written.append(liberty.write_release(corner, out / "lib", build))
    written.append(verilog.write_release(out / "verilog" / f"{LIBNAME}.v", build))
    written.append(write_gds(out / "gds" / f"{LIBNAME}.gds", build))
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m afpg.release")
    ap.add_argument("--out", default="lib")
    a = ap.parse_args(argv)
    for p in write(pathlib.Path(a.out)):
        print(f"[release] {p}")


if __name__ == "__main__":
    main()
