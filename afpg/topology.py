"""Transistor-level topology of a cell, derived from its CellSpec.

This is the single source of truth for the schematic: the CDL, the Liberty pin
list and the Verilog model are written from it, never from the layout.
See docs/topology.md for why each device takes the clock it takes.
"""
from dataclasses import dataclass
from .spec import CellSpec, SpecError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
L_MIN = 0.13  # um, sg13_lv minimum gate length

# Clock set of each HS-PDCMOS gate type: role -> pin (precharge-bar,
# discharge, hold). A type-3 gate charge/evaluates in T3, evaluates in T4 and
# discharges/holds in T1+T2; a type-1 gate is the same shifted by two phases.
CLOCKS = {
    3: {"pre_n": "PH3N", "dis": "PH12", "hold": "PH34"},
    1: {"pre_n": "PH1N", "dis": "PH34", "hold": "PH12"},
}
# The conventional four-phase gate (version c4): precharge-bar and the
# single-phase clock of its evaluation foot (the paper's N_h), high only in the
# evaluation phase, so the foot and the precharge PMOS never conduct together.
CONVENTIONAL_CLOCKS = {
    3: {"pre_n": "PH3N", "eval": "PH4"},
    1: {"pre_n": "PH1N", "eval": "PH2"},
}


# Each library clock: the level at which it turns its devices on and the
# phases (T1..T4) it holds that level; a block's clock waveforms must agree.
CLOCK_ACTIVE = {"PH12": (1, {1, 2}), "PH34": (1, {3, 4}), "PH1N": (0, {1}), "PH3N": (0, {3}),
                "PH2": (1, {2}), "PH4": (1, {4})}


def clocks(spec) -> dict:
    """role -> clock pin of a cell, in port order."""
    return (CONVENTIONAL_CLOCKS if spec.version == "c4" else CLOCKS)[spec.gate_type]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    w: float  # um
    l: float = L_MIN

    @property
    def b(self) -> str:
        return "VSS" if self.model == NMOS else "VDD"


@dataclass(frozen=True)
class Topology:
    cell: str
    inputs: tuple
    clocks: tuple
    output: str
    devices: tuple

    @property
    def ports(self) -> tuple:
        """Port order of the subcircuit (kit style: data, clocks, output, supplies)."""
        return self.inputs + self.clocks + (self.output, "VDD", "VSS")


# Device widths (um). The tree and the evaluation stack are minimum-length NMOS
# at the kit's inv_1 width; the driver precharge PMOS matches the kit inv_1 PMOS.
W = {"tree": 0.74, "dis": 0.74, "pre_fn": 0.74, "pre_drv": 1.12, "eval": 0.74}


def nand_tree(depth: int, top: str, bottom: str):
    """Series NMOS chain from node `top` down to `bottom`; input A1 sits next to
    `bottom` (the paper's X1, next to the discharge device or the foot)."""
    nodes = [bottom] + [f"t{i}" for i in range(1, depth)] + [top]
    return [Device(f"MT{i}", NMOS, nodes[i], f"A{i}", nodes[i - 1], W["tree"])
            for i in range(1, depth + 1)]


def conventional(spec: CellSpec) -> Topology:
    """The conventional four-phase gate (the paper's Figs. 6, 7, 9): precharge
    PMOS on X, the NMOS tree hanging on X, the clocked foot at the bottom. The
    precharge PMOS drives the output load, so it is sized as the HS driver's."""
    ck = clocks(spec)
    devs = [Device("MP", PMOS, "X", ck["pre_n"], "VDD", W["pre_drv"])]
    devs += nand_tree(spec.depth, "X", "f")
    devs.append(Device("MF", NMOS, "f", ck["eval"], "VSS", W["eval"]))
    inputs = tuple(f"A{i}" for i in range(1, spec.depth + 1))
    return Topology(spec.name, inputs, (ck["pre_n"], ck["eval"]), "X", tuple(devs))


def build(spec: CellSpec) -> Topology:
    if spec.function != "nand":
        raise SpecError(f"function {spec.function!r} has no topology yet (see UNMET.md)")
    if spec.version == "c4":
        return conventional(spec)
    if spec.version not in ("v2", "v3"):
        raise SpecError(f"version {spec.version!r} has no topology yet (see UNMET.md)")
    ck = CLOCKS[spec.gate_type]
    # Function unit: own precharge PMOS onto the tree top (fa), tree down to the
    # function node fb, fb discharged in the discharge phases.
    devs = [Device("MPF", PMOS, "fa", ck["pre_n"], "VDD", W["pre_fn"])]
    devs += nand_tree(spec.depth, "fa", "fb")
    devs.append(Device("MND", NMOS, "fb", ck["dis"], "VSS", W["dis"]))
    # Driver unit: own precharge PMOS onto X, then the evaluation path
    # Ne1 (gate fb) and Ne2 (hold clock, isolates X while fb is discharged) ...
    devs.append(Device("MPX", PMOS, "X", ck["pre_n"], "VDD", W["pre_drv"]))
    devs.append(Device("ME1", NMOS, "X", "fb", "e1", W["eval"]))
    if spec.version == "v2":
        # ... and Ne3 (precharge-bar clock) cutting the DC path while X precharges.
        devs.append(Device("ME2", NMOS, "e1", ck["hold"], "e2", W["eval"]))
        devs.append(Device("ME3", NMOS, "e2", ck["pre_n"], "VSS", W["eval"]))
    else:  # v3: Ne3 removed; faster, small DC current during charge/evaluate
        devs.append(Device("ME2", NMOS, "e1", ck["hold"], "VSS", W["eval"]))
    inputs = tuple(f"A{i}" for i in range(1, spec.depth + 1))
    clocks = (ck["pre_n"], ck["dis"], ck["hold"])
    return Topology(spec.name, inputs, clocks, "X", tuple(devs))
