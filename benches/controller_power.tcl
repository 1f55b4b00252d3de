# Routed controller power over one recorded window
read_liberty $::env(POWER_LIB)
read_verilog $::env(POWER_NETLIST)
link_design halis_ctrl
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)

# Clock STEP at the window's own rate
# OpenSTA takes the activity of a clock pin from its clock's period, not from the recorded run.
create_clock -name step -period $::env(POWER_STEP_NS) [get_ports step]
set_propagated_clock [all_clocks]

# Take every net's activity from the gate-level run
read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_power -digits 4
