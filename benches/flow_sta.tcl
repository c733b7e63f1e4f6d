# One corner's Liberty alone on the routed design, with the committed constraints and the flow's extraction
read_liberty $::env(LAHTR_LIB)
read_db $::env(LAHTR_ODB)
read_sdc $::env(LAHTR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LAHTR_SPEF)
set sta_recovery_removal_checks_enabled 1

# PATHS FOR THE RECORD
set paths [list -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3]
report_checks -path_delay max {*}$paths > $::env(LAHTR_REPORT)
report_checks -path_delay min {*}$paths >> $::env(LAHTR_REPORT)
check_setup -verbose >> $::env(LAHTR_REPORT)

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set cells 0
foreach inst [get_cells *] {
    if {![regexp {__(fill|decap|tapvpwrvgnd)_} [get_property $inst ref_name]]} {
        incr cells
    }
}
puts "cells $cells"
puts "die_um [join [ord::get_die_area] { }]"
