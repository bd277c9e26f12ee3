"""Where the block takes the views of our cell: the ones built under
build/<cell>/ by the cell's own rules (the Makefile makes the block depend on
them, so they are never stale or missing here)."""
import pathlib

BUILD = pathlib.Path("build")
LIB_CORNER = "typ_1p20V_25C"


class MissingView(RuntimeError):
    """A view the block needs is not built (run it through make)."""


def resolve(cell: str) -> dict:
    """Paths of the cell's gds, lef, cdl and typ Liberty."""
    d = BUILD / cell
    views = {"gds": d / f"{cell}.gds", "lef": d / f"{cell}.lef",
             "cdl": d / f"{cell}.cdl", "lib": d / f"{cell}__{LIB_CORNER}.lib"}
    missing = [k for k, p in views.items() if not p.exists()]
    if missing:
        raise MissingView(f"views of {cell} not built: {', '.join(missing)} "
                          f"(make build/block/block.ok builds them first)")
    return views
