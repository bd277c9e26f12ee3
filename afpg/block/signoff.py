"""Kit KLayout DRC (full deck, no density) and LVS (strict ports) of the block,
through the same runners as the cells (afpg.signoff.drc / .lvs)."""
import pathlib

from .. import tech
from ..signoff.drc import run_drc
from ..signoff.lvs import run_klayout


def drc(gds: pathlib.Path, top: str, run_dir: pathlib.Path) -> tuple[int, dict]:
    """Number of violations and a count per rule."""
    r = run_drc(gds, top, run_dir)
    return r["count"], r["rules"]


def schematic(top_cdl: pathlib.Path, cell_cdls: list, out: pathlib.Path) -> None:
    """One netlist for the deck: kit cells, our cells, then the block."""
    out.write_text("\n".join(p.read_text() for p in [tech.KIT_CDL, *cell_cdls, top_cdl]))


def lvs(gds: pathlib.Path, netlist: pathlib.Path, top: str, run_dir: pathlib.Path) -> tuple[bool, list]:
    """Match verdict and, on a mismatch, the reasons the deck gave."""
    r = run_klayout(gds, netlist, top, run_dir)
    return r.passed, r.reasons
