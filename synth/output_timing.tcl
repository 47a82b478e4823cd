# sta -no_init -exit synth/output_timing.tcl, with LIBERTY, NETLIST and LOAD_PF set
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar_ctrl

# The netlist has no clock tree yet, so the clock port gets a strong buffer
# as its driver and the clock is propagated through the loaded net and the
# inverter in front of the falling-edge flip-flops.
create_clock -name clk -period 4 [get_ports clk]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]
set_load $::env(LOAD_PF) [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

foreach pin [all_outputs] {
  set port [get_full_name $pin]
  foreach edge {rise fall} {
    puts "@@ $port $edge"
    report_checks -${edge}_to [get_ports $port] -path_delay max -format json
  }
}
