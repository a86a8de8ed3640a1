set corner $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS)
set library_folder $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set libraries [dict create \
    slow $library_folder/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $library_folder/sg13g2_stdcell_fast_1p32V_m40C.lib]

# ONE CORNER
read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC takes its port budgets from this corner's tree. Its set_load comes
# after the first SPEF, which is read again so that the loads are timed.
set ::clock_tree_built 1
source [file dirname [info script]]/borlag_seq.sdc
read_spef $results/6_final.spef
report_parasitic_annotation

# SLACK
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]

# LAYOUT
set antennas [check_antennas]
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set units [$block getDbUnitsPerMicron]
set die [$block getDieArea]

set file [open $::env(SEQ_OUTPUT) w]
puts $file [format "setup_slack_ns = %.4f" $setup]
puts $file [format "hold_slack_ns = %.4f" $hold]
puts $file "antenna_violations = $antennas"
puts $file "cells = $cells"
puts $file [format "cell_area_um2 = %.1f" [expr {$area / $units / $units}]]
puts $file [format "die_width_um = %.2f" [expr {double([$die dx]) / $units}]]
puts $file [format "die_height_um = %.2f" [expr {double([$die dy]) / $units}]]
close $file
