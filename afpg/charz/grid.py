"""Table indices and bench timing shared by the characterization benches.

Slews are a 3-point subset of the kit's 7x7 grid (ns). Loads stop at 10 fF
(about three kit inv_1 inputs of 2.87 fF and a short wire), far below the
kit's own drive-1 max_capacitance (0.3 pF): how large a load each cell can
evaluate within its stated phase width is not characterized yet (UNMET.md)."""
from .stimulus import FourPhase

SLEWS = (0.0186, 0.174, 0.6408)      # ns, input transition (20-80 %)
LOADS = (0.001, 0.005, 0.010)        # pF, output load; the largest is max_capacitance
# Setup/hold tables: the data (constrained pin) slew at the two ends of the
# range, the clock (related pin) slew at all three points. The searched
# constraints are close to linear in the data slew (NAND3: the middle point
# within 5 ps of the ends' interpolation) but not in the clock slew, and a
# third data slew would make each search 1.5 times as long.
DATA_SLEWS = (SLEWS[0], SLEWS[-1])
CONSTRAINT_LOAD = LOADS[1]           # pF, load while setup/hold are searched
GAP = 0.2                            # ns, non-overlap gap before each phase
CLOCK_SLEW = 0.05                    # ns, clock edges of the benches (20-80 %)


def constraint_load(spec) -> float:
    """pF on X while setup/hold are searched. The conventional gate's held X
    shares its charge with the tree, which costs it the most at the smallest
    load: its windows are searched there (the HS gates' X is not on the tree)."""
    return min(LOADS) if spec.version == "c4" else CONSTRAINT_LOAD


def phases(spec) -> FourPhase:
    """The four-phase clock at the widths the cell states (spec.phase_ns):
    every bench of a cell runs at exactly these, never longer."""
    return FourPhase(width=spec.phase_ns, gap=GAP, slew=CLOCK_SLEW)
