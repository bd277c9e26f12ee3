"""Characterization: ngspice benches of a cell (functional, timing arcs,
constraints, pin capacitances) and the checks built on them."""
