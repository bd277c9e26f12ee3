"""The process as plain data: where the kit lives, its corners, its layers.

Everything kit-specific the stages need is read from here, so a stage module
never spells a kit path or a layer number of its own.
"""
import os
import pathlib

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
TECH = KIT / "libs.tech"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"

MAGICRC = TECH / "magic" / "ihp-sg13g2.magicrc"
NETGEN_SETUP = TECH / "netgen" / "ihp-sg13g2_setup.tcl"
KLAYOUT_DRC = TECH / "klayout" / "tech" / "drc" / "run_drc.py"
KLAYOUT_LVS = TECH / "klayout" / "tech" / "lvs" / "run_lvs.py"
KLAYOUT_LYP = TECH / "klayout" / "tech" / "sg13g2.lyp"    # layer names and purposes
NGSPICE_INIT = TECH / "ngspice" / ".spiceinit"
NGSPICE_MODELS = TECH / "ngspice" / "models"
KIT_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
KIT_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
KIT_TECH_LEF = STDCELL / "lef" / "sg13g2_tech.lef"
KIT_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"
KIT_VERILOG = STDCELL / "verilog" / "sg13g2_stdcell.v"
KIT_LIB_TYP = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Corners: name -> (ngspice model section, supply V, temperature C)
CORNERS = {
    "typ_1p20V_25C": ("mos_tt", 1.20, 25.0),
    "slow_1p08V_125C": ("mos_ss", 1.08, 125.0),
}

# GDS layers (layer, datatype), from libs.tech/klayout/tech/sg13g2.lyp
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "NWell": (31, 0), "prBoundary": (189, 4),
}

# Row geometry of the kit stdcells (um)
ROW_HEIGHT = 3.78
SITE_WIDTH = 0.48
CELL_HEIGHT = 2 * ROW_HEIGHT       # double height: VSS / VDD / VSS
RAIL_WIDTH = 0.44                  # Metal1 rails centred on the row edges
M1_PITCH_Y = 0.42                  # kit tech LEF Metal1 track pitch (horizontal)
M2_PITCH_X = 0.48                  # kit tech LEF Metal2 track pitch (vertical)
SITE_NAME = "afpg_DoubleSite"


def kit_missing() -> str:
    """Empty string when the kit is usable, else what is missing (reported as nokit)."""
    for p in (MAGICRC, KLAYOUT_DRC, KLAYOUT_LVS, KLAYOUT_LYP, NGSPICE_INIT, KIT_GDS, KIT_LEF):
        if not p.exists():
            return f"nokit: {p} not found (PDK_ROOT={PDK_ROOT})"
    return ""
