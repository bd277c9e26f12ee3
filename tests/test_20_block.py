"""Level 2: the routed block, a legal four-phase pipeline of every library
cell, places and routes in OpenROAD with zero violations; the merged GDS
passes kit DRC and LVS."""
import re

from afpg.spec import LIBRARY
from conftest import ROOT, make


def test_block_netlist_uses_every_cell():
    text = (ROOT / "tests/cases/block/afpg_pipe.v").read_text()
    used = set(re.findall(r"^\s*(afpg_\w+)\s+\w+\s*\(", text, re.M))
    missing = [s.name for s in LIBRARY if s.name not in used]
    assert not missing, f"library cells missing from the block: {missing}"


def test_block_names_differ_beyond_case():
    """The LVS schematic is SPICE, which is blind to case: d1 and D1 would be
    one net there and two in the layout."""
    text = (ROOT / "tests/cases/block/afpg_pipe.v").read_text()
    code = re.sub(r"\.\w+\s*\(", "(", re.sub(r"//.*", "", text))   # drop pin names
    names = set(re.findall(r"\b[A-Za-z_]\w*\b", code))
    clash = sorted(n for n in names if n != n.lower() and n.lower() in names)
    assert not clash, f"names equal but for case: {clash}"


def test_routed_block():
    make("build/block/block.ok")
