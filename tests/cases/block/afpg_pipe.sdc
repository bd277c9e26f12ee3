# Four-phase clocks of afpg_pipe. Units: ns.
# One period P holds four phases T1..T4 of P/4 each; each named clock is
# shrunk by a gap G at both ends of its high (or low) time so that the
# phases never overlap (the paper's non-overlapping four-phase scheme):
#   PH12 high in T1+T2, PH34 high in T3+T4,
#   PH1N low in T1 only, PH3N low in T3 only (inverted phase-1 / phase-3).
# A waveform {rise fall} with fall past P stands for a clock that is high
# across the period boundary (PH1N, PH3N).
set P 8.0
set Q [expr {$P / 4.0}]
set G 0.1

create_clock -name PH12 -period $P -waveform [list $G [expr {2*$Q - $G}]] [get_ports PH12]
create_clock -name PH34 -period $P -waveform [list [expr {2*$Q + $G}] [expr {4*$Q - $G}]] [get_ports PH34]
create_clock -name PH1N -period $P -waveform [list [expr {$Q - $G}] [expr {$P + $G}]] [get_ports PH1N]
create_clock -name PH3N -period $P -waveform [list [expr {3*$Q - $G}] [expr {$P + 2*$Q + $G}]] [get_ports PH3N]

# Data inputs come from type-1 gates (afpg/charz arcs: X falls on the rising
# edge of the gate's precharge-bar clock, rises on its falling edge). For a
# type-1 gate that clock is PH1N: its output falls after PH1N rises (end of T1,
# evaluation in T2) and rises after PH1N falls (precharge in T1).
set data_in [get_ports {A1 A2 A3 B2 B3}]
set_input_delay 0.3 -clock PH1N $data_in
set_input_delay 0.3 -clock PH1N -clock_fall -add_delay $data_in
set_input_transition 0.1 $data_in
set_input_transition 0.1 [get_ports {PH1N PH3N PH12 PH34}]

# The output feeds a type-1 gate, whose inputs must be stable from the start
# of its charge/evaluate phase T1, i.e. when PH1N falls: captured there (the
# mirror of this cell's own setup against PH3N falling).
set_output_delay 0.3 -clock PH1N -clock_fall [get_ports Y]
set_load 0.01 [get_ports Y]
