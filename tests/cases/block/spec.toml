# The one statement of every timing value of the block afpg_pipe.
# The SDC (afpg_pipe.sdc), the flow config (config.mk) and the Liberty headers
# each state these values again; tests/test_03_block_spec.py reads
# all of them and compares each with this file, so a value changed in one
# place only fails. The phase check (python3 -m afpg.phasecheck) takes the
# ports' phases from here. Units: ns, pF, V, C.

design = "afpg_pipe"

[clock]
# Four phases T1..T4 of the widest cell's stated width (NAND9: 4.0 ns,
# afpg.spec.PHASE_NS) with a non-overlap gap between adjacent phases:
# period = 4 x (phase + gap). Each clock is shrunk by gap/2 at both ends.
period = 16.8
phase = 4.0
gap = 0.2
# input transition of every clock port
port_transition = 0.1

# Clock ports: the library clock pin each carries (the paper's phi12, phi34,
# phi1-bar, phi3-bar, phi2, phi4) and its SDC waveform [rise, fall]; a fall
# past the period stands for a clock high across the period boundary.
[clock.ports.PH12]
carries = "PH12"
waveform = [0.1, 8.3]
[clock.ports.PH34]
carries = "PH34"
waveform = [8.5, 16.7]
[clock.ports.PH1N]
carries = "PH1N"
waveform = [4.1, 16.9]
[clock.ports.PH3N]
carries = "PH3N"
waveform = [12.5, 25.3]
[clock.ports.PH2]
carries = "PH2"
waveform = [4.3, 8.3]
[clock.ports.PH4]
carries = "PH4"
waveform = [12.7, 16.7]

# Data inputs: the phases (1..4) in which each may change, and the SDC launch
# that says so. A type-t gate's output changes in phases t and t+1: D1..D9
# arrive as outputs of type-3 gates, E1..E6 of type-1 gates; F1, F2 change
# only in T1 and F3, F4 only in T3 (the precharge phase of the conventional
# gate they feed, docs/topology.md).
[[inputs]]
ports = ["D1", "D2", "D3", "D4", "D5", "D6", "D7", "D8", "D9"]
changes_in = [3, 4]
clock = "PH3N"
edges = ["rise", "fall"]
delay = 0.3
transition = 0.1

[[inputs]]
ports = ["E1", "E2", "E3", "E4", "E5", "E6"]
changes_in = [1, 2]
clock = "PH1N"
edges = ["rise", "fall"]
delay = 0.3
transition = 0.1

[[inputs]]
ports = ["F1", "F2"]
changes_in = [1]
clock = "PH1N"
edges = ["fall"]
delay = 0.3
transition = 0.1

[[inputs]]
ports = ["F3", "F4"]
changes_in = [3]
clock = "PH3N"
edges = ["fall"]
delay = 0.3
transition = 0.1

# Outputs: the phases in which each may change (those its capturing gate
# allows: Y feeds a type-3 gate, Z a type-1 gate), its required time and load.
[[outputs]]
ports = ["Y"]
may_change_in = [1, 2]
clock = "PH3N"
edges = ["fall"]
delay = 0.3
load = 0.005

[[outputs]]
ports = ["Z"]
may_change_in = [3, 4]
clock = "PH1N"
edges = ["fall"]
delay = 0.3
load = 0.005

[limits]
# The library's own limits: its Liberty's default_max_transition (the top of
# its slew index) and its outputs' max_capacitance. The SDC sets the
# transition on the whole design; the capacitance stays the Liberty's, on the
# library cells' outputs only (a design-wide 10 fF would bind kit clock buffers).
max_transition = 0.6408
max_capacitance = 0.010
in_sdc = ["max_transition"]

[derate]
# No derating: stated as zero so that an SDC that adds one fails the test.
early_percent = 0.0
late_percent = 0.0

# Device corner -> Liberty corner of the library and of the kit, and the RC
# corner it is timed with. The platform has one RC corner (OpenRCX rules
# rcx_patterns.rules, model 0, and setRC.tcl for estimates); both device
# corners take it.
[corners.typ]
liberty = "typ_1p20V_25C"
flow_variable = "ADDITIONAL_TYP_LIBS"
voltage = 1.20
temperature = 25.0
rc = "rcx_patterns.rules:0"

[corners.slow]
liberty = "slow_1p08V_125C"
flow_variable = "ADDITIONAL_SLOW_LIBS"
voltage = 1.08
temperature = 125.0
rc = "rcx_patterns.rules:0"
