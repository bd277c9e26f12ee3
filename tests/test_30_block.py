"""Level 3: a pipeline block of the cells and kit inverters places and routes
in OpenROAD with zero violations; the merged GDS passes kit DRC and LVS."""
from conftest import make


def test_routed_block():
    make("build/block/block.ok")
