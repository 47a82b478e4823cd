# sta -no_init -exit synth/flow_power.tcl, with LIBERTY, NETLIST, SPEF, SDC and VCD set
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar_ctrl
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

read_vcd -scope flow_activity/logic_core $::env(VCD)

puts "liberty [file tail $::env(LIBERTY)]"
report_activity_annotation
report_power -digits 6
