# OpenSTA on the routed block (sta -exit this.tcl), at every device corner of
# the block spec, each with the flow's SPEF of its RC corner. Every path comes
# from the environment (afpg.block.sta.run sets it); writes "key value" lines
# to $METRICS (the last one "end": a run cut short has none) and the full
# reports beside it; prints a line per step.
proc env {name} { return $::env($name) }
set metrics [open [env METRICS] w]
proc metric {args} { puts $::metrics [join $args " "] }
proc step {what} { puts "sta: $what"; flush stdout }

# CORNERS: "name spef lib lib ..." per corner, one corner a line
set corners {}
foreach line [split [string trim [env CORNERS]] "\n"] {
    lappend corners [lindex $line 0]
}
define_corners {*}$corners
metric corners {*}$corners
step "reading Liberty, netlist, parasitics, SDC"
foreach line [split [string trim [env CORNERS]] "\n"] {
    foreach lib [lrange $line 2 end] { read_liberty -corner [lindex $line 0] $lib }
}
read_verilog [env NETLIST]
link_design [env TOP]
foreach line [split [string trim [env CORNERS]] "\n"] {
    read_spef -corner [lindex $line 0] [lindex $line 1]
}
# after the parasitics: a set_load on a net then stands for that net's whole
# wire load (the capacitance gate's boundary case loads a net so)
read_sdc [env SDC]
set_propagated_clock [all_clocks]
# ports without a delay, unconstrained endpoints, loops...: each a "Warning"
# line in the log, which the gate counts as a miss (silent when all is set)
check_setup -verbose
set clocks {}
foreach clk [all_clocks] { lappend clocks [get_name $clk] }
metric clocks {*}[lsort $clocks]
# every driver's net has parasitics ("Found 0 unannotated drivers.")
report_parasitic_annotation -report_unannotated > [env ANNOTATION]

source [file join [file dirname [info script]] least.tcl]
# the least slack of a list of paths, "none" when there is no path
proc worst {paths} {
    set slacks {}
    foreach p $paths { lappend slacks [get_property $p slack] }
    set w [least $slacks]
    return [expr {$w eq "none" ? "none" : [format %.4f $w]}]
}

foreach c $corners {
    step "worst slacks at $c"
    foreach {kind delay} {setup max hold min} {
        metric slack $c $kind [worst [find_timing_paths -corner $c -path_delay $delay \
                                          -group_path_count 1]]
        foreach clk [all_clocks] {
            set name [get_name $clk]
            metric clock_slack $c $kind $name [worst [find_timing_paths -corner $c \
                -path_delay $delay -to $clk -group_path_count 1]]
        }
    }
}

# Every Liberty arc of every dynamic cell instance (ARCS: "inst pin related
# type" lines): a constraint arc counts as timed when a check of its kind
# (setup / hold), at its clock pin and clock edge, ends at its data pin; a
# clock-to-X arc when a path starts at its clock pin's edge and passes X.
set check_of {setup_rising {setup max ^} setup_falling {setup max v}
              hold_rising {hold min ^} hold_falling {hold min v}}
step "arcs of the dynamic cells"
set arcs [open [env ARCS]]
foreach line [split [string trim [read $arcs]] "\n"] {
    lassign $line inst pin related type
    foreach c $corners {
        if {[dict exists $check_of $type]} {
            lassign [dict get $check_of $type] role delay edge
            set found {}
            foreach p [find_timing_paths -corner $c -to [get_pins $inst/$pin] -path_delay $delay \
                           -group_path_count 1000 -endpoint_path_count 1000] {
                if {[$p check_role] eq $role
                    && [get_full_name [get_property $p endpoint_clock_pin]] eq "$inst/$related"
                    && [[$p target_clk_edge] transition] eq $edge} { lappend found $p }
            }
        } else {
            set from [expr {$type eq "rising_edge" ? "-rise_from" : "-fall_from"}]
            set found [find_timing_paths -corner $c $from [get_pins $inst/$related] \
                           -through [get_pins $inst/$pin] -path_delay max]
        }
        metric arc $c $inst $pin $related $type [worst $found]
    }
}
close $arcs

step "reports"
set redirect >
foreach c $corners {
    report_checks -corner $c -path_delay min_max -group_path_count 3 \
        -format full_clock_expanded -fields {slew cap} -digits 3 $redirect [env REPORT]
    set redirect >>
}
# the pin nearest each limit (sections "max slew", "max capacitance", printed
# whether met or not), then every violator (nothing when none violates)
report_check_types -max_slew -max_capacitance -verbose -digits 5 > [env LIMITS]
report_check_types -max_slew -max_capacitance -violators -verbose > [env LIMITS].violators
# the gate reads the counts and worst slacks as numbers, not from report text
metric max_slew_violations [sta::max_slew_violation_count]
metric max_slew_slack [format %.6f [sta::max_slew_check_slack]]
metric max_capacitance_violations [sta::max_capacitance_violation_count]
metric max_capacitance_slack [format %.7f [sta::max_capacitance_check_slack]]
metric end
close $metrics
step "done"
