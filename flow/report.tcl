# Reads the routed layout with its extracted parasitics and times it at both corners.
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(LUZSUM_SDC)

# REPORTS
set reports $::env(REPORTS_DIR)
check_setup -verbose > $reports/luzsum_check_setup.rpt
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 10 -fields {slew cap input_pins} \
        -digits 3 > $reports/luzsum_setup_$corner.rpt
    report_checks -corner $corner -path_delay min -group_path_count 10 -fields {slew cap input_pins} \
        -digits 3 > $reports/luzsum_hold_$corner.rpt
    puts [format "%s corner: setup %.3f ns, hold %.3f ns" $corner \
        [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}

# FIGURES
puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [worst_slack -min]]
