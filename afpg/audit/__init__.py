"""The Liberty's timing tables held to ngspice runs written apart from
afpg.charz: a four-phase stimulus of its own, read from the library's clock
definitions (afpg.topology.CLOCK_ACTIVE) and each cell's stated phase width,
and ngspice's own .meas for every figure; only the extracted netlist is shared
with the characterization. `python3 -m afpg.audit.check <cell> --corner C`."""
