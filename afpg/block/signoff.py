"""Kit KLayout DRC (full deck, no density) and LVS (strict ports) of the block,
through the same runners as the cells (afpg.signoff.drc / .lvs). A report
those runners cannot read raises (InputError, FileNotFoundError,
RuntimeError) or comes back as not compared: the block run makes it a miss."""
import pathlib
import shutil

from .. import tech
from ..inputs import need
from ..signoff.drc import run_drc
from ..signoff.lvs import run_klayout


def klayout() -> None:
    """Both kit runners call `klayout -b` from PATH; without it they leave
    only a log, so the tool is named here."""
    if shutil.which("klayout") is None:
        raise FileNotFoundError("klayout not found on PATH (the kit DRC and LVS runners call it)")


def drc(gds: pathlib.Path, top: str, run_dir: pathlib.Path) -> tuple[int, dict]:
    """Number of violations and a count per rule."""
    klayout()
    r = run_drc(need(gds, "block GDS"), top, run_dir)
    return r["count"], r["rules"]


def schematic(top_cdl: pathlib.Path, cell_cdls: list, out: pathlib.Path) -> pathlib.Path:
    """One netlist for the deck: kit cells, the library's cells, then the block."""
    out.write_text("\n".join(need(p, "LVS schematic part").read_text()
                             for p in [tech.KIT_CDL, *cell_cdls, top_cdl]))
    return out


def lvs(gds: pathlib.Path, netlist: pathlib.Path, top: str, run_dir: pathlib.Path) -> tuple:
    """(match, compared at all, the reasons the deck gave on a miss)."""
    klayout()
    r = run_klayout(gds, netlist, top, run_dir)
    return r.passed and r.compared, r.compared, r.reasons
