# Worst hold and setup slack at the type-3 gate's input that the type-1 gate
# drives, with the cells' own Liberty (paths from the environment).
read_liberty $::env(LIB_T1)
read_liberty $::env(LIB_T3)
read_verilog $::env(NETLIST)
link_design c4_pair
read_sdc $::env(SDC)
foreach {kind delay} {hold min setup max} {
    set worst none
    foreach path [find_timing_paths -from [get_pins uk1/X] -to [get_pins uk3/$::env(PIN)] \
                      -path_delay $delay -group_path_count 10 -endpoint_path_count 10] {
        set s [get_property $path slack]
        if {$worst eq "none" || $s < $worst} { set worst $s }
    }
    puts "SLACK $kind $worst"
}
