# Four-phase clocks of afpg_pipe. Units: ns.
# One period P holds four phases T1..T4 of P/4 each; each named clock is
# shrunk by G at both ends of its high (or low) time, so adjacent phases are
# 2G apart and never overlap (the paper's non-overlapping four-phase scheme):
#   PH12 high in T1+T2, PH34 high in T3+T4,
#   PH1N low in T1 only, PH3N low in T3 only (inverted phase-1 / phase-3),
#   PH2 high in T2 only, PH4 high in T4 only (the conventional gates' feet).
# A waveform {rise fall} with fall past P stands for a clock that is high
# across the period boundary (PH1N, PH3N).
# The block holds NAND9 cells, which state 4.0 ns phases 0.2 ns apart
# (afpg.spec.PHASE_NS, afpg.charz.grid.GAP): P = 4 x (4.0 + 0.2), G = 0.1.
# The period is spelled `set clk_period`: OpenROAD-flow-scripts reads it from
# the SDC with that pattern (another name gave period 0 in synthesis).
set clk_period 16.8
set P $clk_period
set Q [expr {$P / 4.0}]
set G 0.1

create_clock -name PH12 -period $P -waveform [list $G [expr {2*$Q - $G}]] [get_ports PH12]
create_clock -name PH34 -period $P -waveform [list [expr {2*$Q + $G}] [expr {4*$Q - $G}]] [get_ports PH34]
create_clock -name PH1N -period $P -waveform [list [expr {$Q - $G}] [expr {$P + $G}]] [get_ports PH1N]
create_clock -name PH3N -period $P -waveform [list [expr {3*$Q - $G}] [expr {$P + 2*$Q + $G}]] [get_ports PH3N]
create_clock -name PH2 -period $P -waveform [list [expr {$Q + $G}] [expr {2*$Q - $G}]] [get_ports PH2]
create_clock -name PH4 -period $P -waveform [list [expr {3*$Q + $G}] [expr {4*$Q - $G}]] [get_ports PH4]

# A gate's X falls after the rising edge of its precharge-bar clock (end of
# charge/evaluate) and rises after its falling edge (precharge): the D inputs
# (rank A, type 1) arrive as outputs of type-3 gates, on PH3N edges; the E
# inputs (rank B, type 3) as outputs of type-1 gates, on PH1N edges.
set d_in [get_ports {D1 D2 D3 D4 D5 D6 D7 D8 D9}]
set e_in [get_ports {E1 E2 E3 E4 E5 E6}]
set_input_delay 0.3 -clock PH3N $d_in
set_input_delay 0.3 -clock PH3N -clock_fall -add_delay $d_in
set_input_delay 0.3 -clock PH1N $e_in
set_input_delay 0.3 -clock PH1N -clock_fall -add_delay $e_in
# F1, F2 (A2, A3 of the conventional type-1 gate) change only in its
# precharge phase T1, F3, F4 (of the conventional type-3 gate) only in T3:
# launched by the falling edge of PH1N / PH3N alone (docs/topology.md).
set_input_delay 0.3 -clock PH1N -clock_fall [get_ports {F1 F2}]
set_input_delay 0.3 -clock PH3N -clock_fall [get_ports {F3 F4}]
set_input_transition 0.1 [get_ports {D* E* F*}]
set_input_transition 0.1 [get_ports {PH1N PH3N PH12 PH34 PH2 PH4}]

# Y (rank C, type 1) feeds a type-3 gate, whose inputs must be stable from
# the start of its charge/evaluate phase T3, i.e. when PH3N falls.
set_output_delay 0.3 -clock PH3N -clock_fall [get_ports Y]
# Z (the conventional type-3 gate) feeds a type-1 gate: stable from T1, when PH1N falls.
set_output_delay 0.3 -clock PH1N -clock_fall [get_ports Z]
set_load 0.005 [get_ports {Y Z}]

# Limits: the library's slew index top, on the whole design (its outputs'
# max_capacitance stays per pin, in the Liberty). No derating, stated so.
set_max_transition 0.6408 [current_design]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
