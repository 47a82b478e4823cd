current_design sar_ctrl

set clk_period 4.0
create_clock -name clk_logic -period $clk_period [get_ports clk]

set data_inputs [get_ports {bits_a[*] bits_b[*]}]
set async_inputs [get_ports {rst_n trim_a[*] trim_b[*]}]
set pointers [get_ports {sel_a[*] sel_b[*]}]
set windows [get_ports {win_a[*] win_b[*] rst_a rst_b aux_a[*] aux_b[*]}]
set word [get_ports {data[*] valid channel}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# The reset and trim pins are asynchronous and enter synchronisers.
set_input_delay 0 -clock clk_logic $async_inputs
set_false_path -from $async_inputs

# A bit cell changes after the strobe that starts at a falling edge. The
# comparator's budget at ss_cold is 1 ns and the strobe and the cell add about
# 0.3 ns, and bit 0 of a word is read at the next rising edge.
set_input_delay -max 1.3 -clock clk_logic -clock_fall $data_inputs
set_input_delay -min 0.2 -clock clk_logic -clock_fall -add_delay $data_inputs

# The pointer must be settled before the strobe of its own cycle and must
# hold until the strobe has ended after the next rising edge.
set_output_delay -max 0.3 -clock clk_logic -clock_fall $pointers
set_output_delay -min -0.1 -clock clk_logic -add_delay $pointers

# windows, cell reset and aux enables leave on the falling edge and are
# registered in the phase generator or used in the next half cycle
set_output_delay -max 0.3 -clock clk_logic $windows
set_output_delay -min 0.0 -clock clk_logic -add_delay $windows

set_output_delay -max 1.0 -clock clk_logic $word
set_output_delay -min 0.0 -clock clk_logic -add_delay $word
