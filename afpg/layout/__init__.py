"""Cell layout as data: rectangles on Magic layers, computed from the topology.

Every cell is double height (VSS / VDD / VSS, 7.56 um, a whole number of
0.48 um sites) with taps under the rails; the placement follows the version:
  hs            - HS-PDCMOS (v2 / v3): function unit in the lower row, driver
                  unit in the mirrored upper row;
  conventional  - the conventional four-phase gate (c4): the whole circuit in
                  the lower row, the upper row only rails, taps and well.
prims holds what both share (data types, rule dimensions, painting helpers).
Magic is run by afpg.magic_tcl; this package only computes.

    python3 -m afpg.layout <cell>      -> build/<cell>/{<cell>.mag,<cell>.gds,layout/<cell>.tcl}
"""
from .prims import Geometry, Pin, Rect
from . import conventional, hs, prims

__all__ = ["Geometry", "Pin", "Rect", "geometry"]


def geometry(spec) -> Geometry:
    """The layout of a cell, placed from its topology; pSD islands near a
    side reach it (prims.psd_to_sides)."""
    geo = (conventional if spec.version == "c4" else hs).geometry(spec)
    return prims.psd_to_sides(geo)
