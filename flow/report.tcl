# Reads the routed layout with its extracted parasitics and times it at one corner,
# LUZSUM_CORNER (slow or fast). Each corner has a session of its own, because with both
# loaded the generated clock clk_cmp would take its latency from a mix of them.
set results $::env(RESULTS_DIR)
set corner $::env(LUZSUM_CORNER)
set liberty [dict get [dict create slow SLOW_LIB_FILES fast FAST_LIB_FILES] $corner]

define_corners $corner
read_liberty -corner $corner $::env($liberty)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(LUZSUM_SDC)

# REPORTS
set reports $::env(REPORTS_DIR)
check_setup -verbose > $reports/luzsum_check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 10 -fields {slew cap input_pins} \
    -format full_clock_expanded -digits 3 > $reports/luzsum_setup_$corner.rpt
report_checks -path_delay min -group_path_count 10 -fields {slew cap input_pins} \
    -format full_clock_expanded -digits 3 > $reports/luzsum_hold_$corner.rpt

# FIGURES
puts [format "%s corner: setup %.3f ns, hold %.3f ns" $corner [worst_slack -max] [worst_slack -min]]
