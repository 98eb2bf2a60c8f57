# Routed logic power during the search

# Load the routed netlist with the typical Liberty
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design cal
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Annotate the search's toggles from the gate-level run
read_vcd -scope cal_activity/dut $::env(FLOW_VCD)
report_activity_annotation

# Report the power
report_power -digits 6
