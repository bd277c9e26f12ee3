# The block's four-phase clocks (tests/cases/block/afpg_pipe.sdc) at the
# conventional cells' own stated phases: 2.5 ns, 0.2 ns apart.
set P 10.8
set Q [expr {$P / 4.0}]
set G 0.1
create_clock -name PH1N -period $P -waveform [list [expr {$Q - $G}] [expr {$P + $G}]] [get_ports PH1N]
create_clock -name PH2 -period $P -waveform [list [expr {$Q + $G}] [expr {2*$Q - $G}]] [get_ports PH2]
create_clock -name PH3N -period $P -waveform [list [expr {3*$Q - $G}] [expr {$P + 2*$Q + $G}]] [get_ports PH3N]
create_clock -name PH4 -period $P -waveform [list [expr {3*$Q + $G}] [expr {4*$Q - $G}]] [get_ports PH4]
set_input_delay 0.1 -clock PH1N -clock_fall [get_ports {F1 F2}]
set_input_delay 0.1 -clock PH3N -clock_fall [get_ports {G1 G2 G3}]
set_input_transition 0.1 [all_inputs]
set_output_delay 0.1 -clock PH1N -clock_fall [get_ports Z]
set_load 0.005 [get_ports Z]
