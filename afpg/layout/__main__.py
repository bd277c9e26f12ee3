"""python3 -m afpg.layout <cell>: geometry -> Magic -> .mag / .gds / Tcl."""
from . import __doc__ as _doc, geometry


def main(argv=None):
    import argparse
    from ..spec import parse_name
    from .. import magic_tcl
    ap = argparse.ArgumentParser(prog="python3 -m afpg.layout", description=_doc.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    geo = geometry(parse_name(a.cell))   # SpecError before anything is written
    res = magic_tcl.make_layout(geo, a.build)
    print(f"layout {geo.cell}: {geo.width / 1000:.2f} x {geo.height / 1000:.2f} um, "
          f"magic drc {res['magic_drc']}, {res['seconds']:.1f} s -> {res['gds']}")


if __name__ == "__main__":
    from ..cli import run
    run(main, kit=True)
