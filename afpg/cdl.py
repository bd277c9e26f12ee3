"""Schematic netlist (CDL, M-card devices as in the kit CDL) from the topology."""
from .topology import Topology


def _um(v: float) -> str:
    return f"{v * 1000:.2f}n"


def cdl_text(top: Topology) -> str:
    pininfo = " ".join([f"{p}:I" for p in top.inputs + top.clocks]
                       + [f"{top.output}:O", "VDD:B", "VSS:B"])
    lines = [f"* {top.cell}: schematic written from afpg.topology (never from layout)",
             f".SUBCKT {top.cell} {' '.join(top.ports)}",
             f"*.PININFO {pininfo}"]
    for d in top.devices:
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} "
                     f"m=1 w={_um(d.w)} l={_um(d.l)} ng=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse, pathlib
    from .spec import parse_name
    from .topology import build
    ap = argparse.ArgumentParser(description="write build/<cell>/<cell>.cdl from the topology")
    ap.add_argument("cell")
    a = ap.parse_args(argv)
    top = build(parse_name(a.cell))  # raises SpecError before anything is written
    out = pathlib.Path("build") / a.cell / f"{a.cell}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cdl_text(top))
    print(f"[cdl] {a.cell}: {len(top.devices)} devices -> {out}")


if __name__ == "__main__":
    from .cli import run
    run(main)
