"""Table indices and bench timing shared by the characterization benches.

Indices are a 3x3 subset of the kit's 7x7 grid (ns, pF), so our figures sit on
points the kit tables also have."""
from .stimulus import FourPhase

SLEWS = (0.0186, 0.174, 0.6408)      # ns, input transition (20-80 %)
LOADS = (0.001, 0.0234, 0.0648)      # pF, output load (drive-1 evaluation stack is weak)
CONSTRAINT_LOAD = LOADS[1]           # pF, load while setup/hold are searched
# Long phases, so that the slowest edge (largest load, slow corner) settles
# well inside its phase.
CHAR = FourPhase(width=8.0, gap=0.3, slew=0.05)
# Setup/hold searches need only the precharge and evaluation of one cycle at
# the constraint load: shorter phases keep the many bisection runs cheap.
CONSTR = FourPhase(width=3.0, gap=0.3, slew=0.05)
