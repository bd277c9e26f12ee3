"""Pre-layout simulation netlist (X-card devices, kit `spice/` view style)
written from the topology, for benches run before the extracted netlist exists.

Diffusion areas/perimeters follow the kit inv_1 (0.34 um diffusion length), so
the junction loads are of the right order even without layout."""
import pathlib
import sys

from ..spec import parse_name
from ..topology import build, Topology

DIFF_LEN = 0.34  # um, source/drain diffusion length of the kit inv_1


def prelayout_text(top: Topology) -> str:
    lines = [f"* {top.cell}: pre-layout netlist from afpg.topology (no parasitics)",
             f".subckt {top.cell} {' '.join(top.ports)}"]
    for d in top.devices:
        area = d.w * DIFF_LEN * 1e-12
        perim = 2 * (d.w + DIFF_LEN) * 1e-6
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:.3f}u "
                     f"l={d.l:.3f}u ng=1 ad={area:.4e} as={area:.4e} "
                     f"pd={perim:.4e} ps={perim:.4e} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(cell: str, root: pathlib.Path = pathlib.Path("build")) -> pathlib.Path:
    out = root / cell / "char" / f"{cell}.pre.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(prelayout_text(build(parse_name(cell))))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    print(write(argv[0]))


if __name__ == "__main__":
    from ..cli import run
    run(main)
