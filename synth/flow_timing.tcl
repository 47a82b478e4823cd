# sta -no_init -exit synth/flow_timing.tcl, with LIBERTY, NETLIST, SPEF and SDC set
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar_ctrl
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

set early 0.95
set late 1.05
set_timing_derate -early $early
set_timing_derate -late $late

puts "liberty [file tail $::env(LIBERTY)]"
puts "derate early $early late $late"
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"

# sta::max_fanout_violation_count crashes this OpenSTA, so the violators are counted in the report
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set limits [sta::redirect_string_end]
puts "limit_violations [regexp -all {\(VIOLATED\)} $limits]"

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts $limits
