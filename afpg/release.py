"""The release tree: the views of every library cell gathered per view, as a
kit's libs.ref/<library>/<view>/ holds them (GDS excepted: built, not committed).

`python3 -m afpg.release --out lib` refreshes the committed tree;
`--out build/release` writes a fresh one for the consistency checks.
"""
import argparse
import pathlib
import shutil

from . import cdl, lef, topology
from .spec import LIBRARY

LIBNAME = "afpg_stdcell"


def cdl_library() -> str:
    return "".join(cdl.cdl_text(topology.build(s)) + "\n" for s in LIBRARY)


def write(out: pathlib.Path, build=pathlib.Path("build")) -> list:
    """Write LEF and CDL from the description; copy Liberty and Verilog from the
    characterized build (they need simulation, so they are not redone here)."""
    written = []

    def put(rel, text):
        p = out / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        written.append(p)

    put(f"lef/{LIBNAME}.lef", lef.lef_text(LIBRARY))
    put(f"cdl/{LIBNAME}.cdl", cdl_library())
    for view in ("lib", "verilog"):
        src = build / "release" / view
        if out.resolve() != (build / "release").resolve() and src.is_dir():
            for f in sorted(src.iterdir()):
                (out / view).mkdir(parents=True, exist_ok=True)
                shutil.copyfile(f, out / view / f.name)
                written.append(out / view / f.name)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m afpg.release")
    ap.add_argument("--out", default="lib")
    a = ap.parse_args(argv)
    for p in write(pathlib.Path(a.out)):
        print(f"[release] {p}")


if __name__ == "__main__":
    main()
