"""Where the block takes the views of our cells: the ones built under
build/<cell>/ by the cells' own rules (the Makefile makes the block depend on
them, so they are never stale or missing here)."""
import pathlib

BUILD = pathlib.Path("build")
LIB_CORNER = "typ_1p20V_25C"
KINDS = ("gds", "lef", "cdl", "lib")


class MissingView(RuntimeError):
    """A view the block needs is not built (run it through make)."""


def resolve(cells) -> dict:
    """kind -> [path per cell] for the gds, lef, cdl and typ Liberty views."""
    out = {k: [] for k in KINDS}
    missing = []
    for cell in cells:
        d = BUILD / cell
        paths = {"gds": d / f"{cell}.gds", "lef": d / f"{cell}.lef",
                 "cdl": d / f"{cell}.cdl", "lib": d / f"{cell}__{LIB_CORNER}.lib"}
        for k, p in paths.items():
            out[k].append(p.resolve())
            if not p.exists():
                missing.append(f"{cell} {k}")
    if missing:
        raise MissingView(f"views not built: {', '.join(missing)} "
                          f"(make build/block/block.ok builds them first)")
    return out
