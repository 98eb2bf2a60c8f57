# Routed logic timing at one corner

# Load the routed netlist
source [file join [file dirname [info script]] load.tcl]

# Hold the 5% derate whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report annotation, constraints and paths
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report the worst slacks for the bench
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
