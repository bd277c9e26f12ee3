# Place and route of afpg_pipe in plain OpenROAD (openroad -exit this.tcl).
# Every path comes from the environment (set by python3 -m afpg.block), so this
# file spells none. Writes into $OUT: afpg_pipe.def/.odb/.v/.cdl, drc.rpt,
# timing.rpt and metrics.txt ("key value" lines the driver reads).

proc env {name} { return $::env($name) }
set out [env OUT]
set top afpg_pipe
set metrics [open $out/metrics.txt w]
proc metric {key value} { puts $::metrics "$key $value"; flush $::metrics }
proc step {name} { puts "STEP $name" }

set_thread_count [env THREADS]

# ---- read -------------------------------------------------------------------
step read
read_lef [env TECH_LEF]
read_lef [env KIT_LEF]
foreach f [env CELL_LEFS] { read_lef $f }
read_liberty [env KIT_LIB]
foreach f [env CELL_LIBS] { read_liberty $f }
read_verilog [env VERILOG]
link_design $top
read_sdc [env SDC]

# ---- floorplan ----------------------------------------------------------------
# Core: 4 double rows (8 CoreSite rows) high, so the double-height site rows
# start on the core bottom and every one is VSS/VDD/VSS. Core x and width are
# multiples of the 0.48 site (cell pins land on Metal2 tracks). The margin
# around the core holds the power ring and the pins.
step floorplan
set row 3.78
set margin 4.8
set core_w [env CORE_W]
set core_h [expr {2 * $row * [env DOUBLE_ROWS]}]
set die_w [expr {$core_w + 2 * $margin}]
set die_h [expr {$core_h + 2 * 2 * $row}]
initialize_floorplan -site CoreSite -additional_sites [env DOUBLE_SITE] \
    -die_area [list 0 0 $die_w $die_h] \
    -core_area [list $margin [expr {2 * $row}] [expr {$margin + $core_w}] [expr {2 * $row + $core_h}]]
# Tracks as the kit tech LEF gives them (Metal1..Metal5 pitch and direction).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} { make_tracks $layer }

# ---- power --------------------------------------------------------------------
# Metal1 followpins on the row rails, extended into a Metal3/Metal4 core ring;
# the rails meet the ring's vertical (Metal4) sides only, outside the rows, so no
# via stack ever lands on a cell (kit-notes: pdngen's stacks on the middle VDD
# rail of a double-height cell would cut its Metal2). VDD/VSS pins on the ring.
step pdn
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal4}
add_pdn_ring -grid grid -layers {Metal3 Metal4} -widths {1.2} -spacings {0.6} -core_offsets {0.6}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
pdngen

# ---- placement -----------------------------------------------------------------
step place
global_placement -density [env DENSITY] -skip_io
# pins where the placed cells want them, then a final placement with them
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density [env DENSITY]
detailed_placement
optimize_mirroring
set bad [check_placement -verbose]
step check_placement

# instances per master of ours (afpg_*), so the driver can tell a library
# cell that the block lost
set n 0; set area 0.0
array set per_master {}
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    incr n
    if {[string match afpg_* [$m getName]]} { incr per_master([$m getName]) }
    set area [expr {$area + [$m getWidth] * [$m getHeight] / 1e6}]
}
metric cells $n
foreach name [lsort [array names per_master]] { metric "count_$name" $per_master($name) }
metric cell_area_um2 [format %.3f $area]
metric core_area_um2 [format %.3f [expr {$core_w * $core_h}]]
metric die_area_um2 [format %.3f [expr {$die_w * $die_h}]]

# ---- fill, connect, route -----------------------------------------------------
step fill
filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose
metric fillers [expr {[llength [[ord::get_db_block] getInsts]] - $n}]
# after filler_placement: the fillers' VDD/VSS pins join the supply nets too
global_connect

step global_route
source [env SETRC]
set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
global_route -congestion_iterations 50
estimate_parasitics -global_routing

step detailed_route
detailed_route -output_drc $out/drc.rpt \
    -or_seed 1 -verbose 1
set nviol 0
if {[file exists $out/drc.rpt]} {
    set f [open $out/drc.rpt]
    foreach line [split [read $f] "\n"] {
        if {[string match "violation type:*" [string trim $line]]} { incr nviol }
    }
    close $f
}
metric router_violations $nviol

# ---- write ------------------------------------------------------------------------
# Before any parasitic extraction: extract_parasitics re-orders each net's wire
# and drops the detailed router's min-area RECT patches from the database (the
# merged GDS then fails the kit's M2.d), so every view is written first.
step write
write_def $out/$top.def
write_db $out/$top.odb
write_verilog $out/$top.v
write_cdl -include_fillers -masters [concat [list [env KIT_CDL]] [env CELL_CDLS]] $out/$top.cdl
metric done 1
# ---- timing ----------------------------------------------------------------------
step timing
extract_parasitics -ext_model_file [env RCX_RULES]
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 > $out/timing.rpt
report_clock_properties >> $out/timing.rpt
# Worst slack per clock (every clock pin of the library, from the driver):
# over every path that the clock launches or captures.
foreach clk [env CLOCKS] {
    foreach {kind delay} {setup max hold min} {
        set worst none
        foreach dir {-from -to} {
            foreach path [find_timing_paths $dir [get_clocks $clk] -path_delay $delay \
                              -group_path_count 1 -endpoint_path_count 1] {
                set s [get_property $path slack]
                if {$worst eq "none" || $s < $worst} { set worst $s }
            }
        }
        metric "slack_${kind}_$clk" [expr {$worst eq "none" ? "none" : [format %.4f $worst]}]
    }
}
report_check_types -max_slew -max_capacitance -violators > $out/drv.rpt

close $metrics
