# Routed logic power during the search

# Load the routed netlist
source [file join [file dirname [info script]] load.tcl]

# Annotate the search's toggles from the gate-level run
read_vcd -scope cal_activity/dut $::env(FLOW_VCD)
report_activity_annotation

# Report the power
report_power -digits 6
