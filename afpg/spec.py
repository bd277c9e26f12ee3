"""The cell description as data, and its validation.

A cell is named from its parameters so that every view of it shares one name:
afpg_<function><depth>_<version>t<type>_1, e.g. afpg_nand3_v2t3_1; the
conventional four-phase reference gate has version "c4".
"""
from dataclasses import dataclass

FUNCTIONS = ("nand", "aoi")      # aoi = AND-OR (tree of parallel series branches)
VERSIONS = ("v1", "v2", "v3", "c4")
GATE_TYPES = (1, 3)
MAX_DEPTH = 15                   # the paper's deepest stack


# Phase width (ns, each of T1..T4, non-overlap gap apart) that a NAND tree of
# at most this depth states. fb charges through the tree in the charge/evaluate
# phase, so deeper trees need longer phases. These are stated values: no code
# searches for them, and no run records how short a width would still work.
# Every bench of a cell runs at exactly its width, and two of them fail when
# X does not reach its level within it: the functional runs at typ and slow
# (afpg.charz.functional: X within 10 % of its rail at the end of each
# evaluation and hold) and the clock-to-X arcs (afpg.charz.arcs: X must fall
# through 20 % of VDD inside the evaluation phase at every slew and load up to
# the largest Liberty load, or characterization stops). reports/cells.md
# lists the widths.
PHASE_NS = {3: 2.5, 6: 3.5, 9: 4.0}


class SpecError(ValueError):
    """A parameter outside what the generator can build."""


@dataclass(frozen=True)
class CellSpec:
    function: str = "nand"
    depth: int = 3
    gate_type: int = 3
    version: str = "v2"
    drive: int = 1

    def __post_init__(self):
        if self.function not in FUNCTIONS:
            raise SpecError(f"unknown function {self.function!r}; expected one of {FUNCTIONS}")
        if not isinstance(self.depth, int) or not 1 <= self.depth <= MAX_DEPTH:
            raise SpecError(f"stack depth must be an integer 1..{MAX_DEPTH}, got {self.depth!r}")
        if self.gate_type not in GATE_TYPES:
            raise SpecError(f"unknown gate type {self.gate_type!r}; expected one of {GATE_TYPES}")
        if self.version not in VERSIONS:
            raise SpecError(f"unknown version {self.version!r}; expected one of {VERSIONS}")
        if self.drive != 1:
            raise SpecError(f"only drive 1 exists so far, got {self.drive!r}")

    @property
    def phase_ns(self) -> float:
        """Width (ns) of each of the four phases this cell states: every
        functional run and characterization of it uses exactly this width."""
        for depth, width in sorted(PHASE_NS.items()):
            if self.depth <= depth:
                return width
        raise SpecError(f"no phase width stated for stack depth {self.depth} "
                        f"(stated up to {max(PHASE_NS)})")

    @property
    def name(self) -> str:
        return f"afpg_{self.function}{self.depth}_{self.version}t{self.gate_type}_{self.drive}"


def parse_name(name: str) -> CellSpec:
    """Inverse of CellSpec.name, for command lines and Makefiles."""
    import re
    m = re.fullmatch(r"afpg_([a-z]+)(\d+)_(v\d|c4)t(\d)_(\d+)", name)
    if not m:
        raise SpecError(f"not a cell name of this library: {name!r}")
    f, d, v, t, drv = m.groups()
    return CellSpec(function=f, depth=int(d), version=v, gate_type=int(t), drive=int(drv))


# The cells the library builds today, in CI order: the central NAND3s first
# (the two gate types of a pipeline), then the deeper trees, then the
# conventional four-phase NAND3s every HS figure is compared with.
LIBRARY = (tuple(CellSpec("nand", d, t, "v2") for d in (3, 6, 9) for t in (3, 1))
           + tuple(CellSpec("nand", 3, t, "c4") for t in (3, 1)))
