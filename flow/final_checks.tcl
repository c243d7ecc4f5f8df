# Baolift control logic final checks

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# Load the routed design at both corners
read_db $results/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths of each corner
set summary [open $reports/final_checks.txt w]
foreach corner $::env(CORNERS) {
    set setup [worst_slack -max -corner $corner]
    set hold [worst_slack -min -corner $corner]
    puts $summary [format "slack %s setup %.4f hold %.4f" $corner $setup $hold]
    report_checks -path_delay max -corner $corner -group_path_count 5 \
        -format full_clock_expanded > $reports/final_setup_$corner.rpt
    report_checks -path_delay min -corner $corner -group_path_count 5 \
        -format full_clock_expanded > $reports/final_hold_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/final_limits.rpt

# Count design-rule markers on the routed layout
drt::check_drc -output_file $reports/final_drc.rpt
set markers 0
set drc [open $reports/final_drc.rpt r]
while {[gets $drc line] >= 0} {
    if {[string match "violation type:*" [string trim $line]]} {
        incr markers
    }
}
close $drc
puts $summary "drc $markers"

# Write every placed cell, fill and taps included
write_verilog $results/final_cells.v
puts $summary "cells $results/final_cells.v"
close $summary
