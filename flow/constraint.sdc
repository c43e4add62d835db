current_design sar_logic

# CLOCK
set period 6.25
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.15 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The CDAC loads are the select gates' charge per volt at tt (ngspice, spice/cdac.sp),
# each with 10 fF of wire added.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports dec]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
foreach {port load} {
    d[5] 0.090  d[4] 0.050  d[3] 0.030  d[2] 0.020  d[1] 0.015  d[0] 0.015
    track 0.020  en 0.015  win1 0.015  win2 0.015  rstw 0.015
} {
    set_load $load [get_ports $port]
}
set_load 0.020 [get_ports {code[*] valid}]

# CDAC AND COMPARATOR
# The comparator is clocked by clk_cmp, a clock that leaves through this block's tree.
# Once the tree is built, clk_cmp is a generated clock on its port, and the CDAC's and
# the comparator's budgets count from its edges there, so the tree's latency is spent
# on both sides of the low half alike.
# The CDAC's share is 1.5 ns rather than the 1.7 ns first planned. Bench cdac_settling
# settles its largest trial step to 0.15 LSB in 1.47 ns at ss_cold (1.26 at tt, 1.13 at
# ff_hot), and the rest of that time is limited by the references' recovery, which
# faster select drivers do not shorten.
# dec is taken at the comparator's own limit of 2 ns at ss_cold rather than the 1.5 ns
# first planned, because its bench measures 1.76 ns through the CDAC.
set cdac_settling 1.5
set decision_time 2.0
# clk_cmp drives the comparator's enable gate (about 3 fF) and its wire.
# check_setup lists the port as an unconstrained endpoint: it carries the clock itself,
# which no output delay describes.
set_load 0.010 [get_ports clk_cmp]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name clk_cmp -source [get_ports clk] -divide_by 1 [get_ports clk_cmp]
    set_propagated_clock [get_clocks clk_cmp]
    set comparator_clock clk_cmp
} else {
    set comparator_clock clk
}
set cdac_ports [get_ports {d[*] en track}]
set_output_delay -max $cdac_settling -clock $comparator_clock $cdac_ports
set_output_delay -min 0 -clock $comparator_clock $cdac_ports

# d and en are checked against the falling edge as well, because a trial code or enable
# that moved before that edge reached the comparator would upset or cut its evaluation.
set_output_delay -min 0 -clock $comparator_clock -clock_fall -add_delay [get_ports {d[*] en}]

set_input_delay -max $decision_time -clock $comparator_clock [get_ports dec]
set_input_delay -min 0 -clock $comparator_clock [get_ports dec]

# PHASE GENERATOR AND RESULT
# The windows and the result change on the rising edge and must settle within the high
# half. The phase edges then stay in the cycles that the frame gives them, and the buffer
# keeps the low half of cycle 8 between the transfer switches opening and the sample instant.
set frame_ports [get_ports {win1 win2 rstw code[*] valid}]
set_output_delay -max [expr {$period / 2}] -clock clk $frame_ports
set_output_delay -min 0 -clock clk $frame_ports

# ASYNCHRONOUS RESET
# rst_n is asserted at any time and released through a two-flop synchroniser, so its
# clock relation is replaced by a bound from the pin to the flops it reaches, and it has
# no hold check. The input delay only names its clock for check_setup. The
# synchroniser's output is timed as ordinary logic.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
