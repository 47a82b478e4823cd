* sar_ctrl_cosim
.subckt sar_ctrl_cosim clk_logic rst_n trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ bits_a7 bits_a6 bits_a5 bits_a4 bits_a3 bits_a2 bits_a1 bits_a0
+ bits_b7 bits_b6 bits_b5 bits_b4 bits_b3 bits_b2 bits_b1 bits_b0
+ win_a1 win_a0 win_b1 win_b0
+ sel_a7 sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0
+ sel_b7 sel_b6 sel_b5 sel_b4 sel_b3 sel_b2 sel_b1 sel_b0
+ rst_a rst_b aux_a4 aux_a3 aux_a2 aux_a1 aux_a0 aux_b4 aux_b3 aux_b2 aux_b1 aux_b0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid channel
+ vdd vss

* The bridge models (sar_ctrl_in, sar_ctrl_<group>, sar_ctrl_<group>_out) come
* from build/logic/bridges_<corner>.inc, which the calling deck includes.

* input bridges
a_in [%vd(clk_logic vss) %vd(rst_n vss)
+ %vd(trim_a4 vss) %vd(trim_a3 vss) %vd(trim_a2 vss) %vd(trim_a1 vss) %vd(trim_a0 vss)
+ %vd(trim_b4 vss) %vd(trim_b3 vss) %vd(trim_b2 vss) %vd(trim_b1 vss) %vd(trim_b0 vss)
+ %vd(bits_a7 vss) %vd(bits_a6 vss) %vd(bits_a5 vss) %vd(bits_a4 vss)
+ %vd(bits_a3 vss) %vd(bits_a2 vss) %vd(bits_a1 vss) %vd(bits_a0 vss)
+ %vd(bits_b7 vss) %vd(bits_b6 vss) %vd(bits_b5 vss) %vd(bits_b4 vss)
+ %vd(bits_b3 vss) %vd(bits_b2 vss) %vd(bits_b1 vss) %vd(bits_b0 vss)]
+ [d_clk_logic d_rst_n d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1 d_trim_a0
+ d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0
+ d_bits_a7 d_bits_a6 d_bits_a5 d_bits_a4 d_bits_a3 d_bits_a2 d_bits_a1 d_bits_a0
+ d_bits_b7 d_bits_b6 d_bits_b5 d_bits_b4 d_bits_b3 d_bits_b2 d_bits_b1 d_bits_b0] sar_ctrl_in

* logic, bit order as in the d_in, d_fast and d_slow vectors of synth/sar_ctrl_cosim.v
* A d_cosim whose library or vvp file fails to load only warns and holds its
* outputs low, so the benches check the words that come out.
a_logic [d_clk_logic d_rst_n d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1 d_trim_a0
+ d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0
+ d_bits_a7 d_bits_a6 d_bits_a5 d_bits_a4 d_bits_a3 d_bits_a2 d_bits_a1 d_bits_a0
+ d_bits_b7 d_bits_b6 d_bits_b5 d_bits_b4 d_bits_b3 d_bits_b2 d_bits_b1 d_bits_b0]
+ [l_win_a1 l_win_a0 l_win_b1 l_win_b0
+ l_sel_a7 l_sel_a6 l_sel_a5 l_sel_a4 l_sel_a3 l_sel_a2 l_sel_a1 l_sel_a0
+ l_sel_b7 l_sel_b6 l_sel_b5 l_sel_b4 l_sel_b3 l_sel_b2 l_sel_b1 l_sel_b0
+ l_rst_a l_rst_b l_aux_a4 l_aux_a3 l_aux_a2 l_aux_a1 l_aux_a0 l_aux_b4 l_aux_b3 l_aux_b2 l_aux_b1 l_aux_b0
+ l_data7 l_data6 l_data5 l_data4 l_data3 l_data2 l_data1 l_data0 l_valid l_channel] sar_ctrl_logic
.model sar_ctrl_logic d_cosim (simulation="ivlng" delay=1e-12
+ sim_args=["$ROOT/build/logic/sar_ctrl_cosim.vvp"])

* clock-to-output delay of each group
a_win_a1 l_win_a1 g_win_a1 sar_ctrl_win
a_win_a0 l_win_a0 g_win_a0 sar_ctrl_win
a_win_b1 l_win_b1 g_win_b1 sar_ctrl_win
a_win_b0 l_win_b0 g_win_b0 sar_ctrl_win
a_sel_a7 l_sel_a7 g_sel_a7 sar_ctrl_sel
a_sel_a6 l_sel_a6 g_sel_a6 sar_ctrl_sel
a_sel_a5 l_sel_a5 g_sel_a5 sar_ctrl_sel
a_sel_a4 l_sel_a4 g_sel_a4 sar_ctrl_sel
a_sel_a3 l_sel_a3 g_sel_a3 sar_ctrl_sel
a_sel_a2 l_sel_a2 g_sel_a2 sar_ctrl_sel
a_sel_a1 l_sel_a1 g_sel_a1 sar_ctrl_sel
a_sel_a0 l_sel_a0 g_sel_a0 sar_ctrl_sel
a_sel_b7 l_sel_b7 g_sel_b7 sar_ctrl_sel
a_sel_b6 l_sel_b6 g_sel_b6 sar_ctrl_sel
a_sel_b5 l_sel_b5 g_sel_b5 sar_ctrl_sel
a_sel_b4 l_sel_b4 g_sel_b4 sar_ctrl_sel
a_sel_b3 l_sel_b3 g_sel_b3 sar_ctrl_sel
a_sel_b2 l_sel_b2 g_sel_b2 sar_ctrl_sel
a_sel_b1 l_sel_b1 g_sel_b1 sar_ctrl_sel
a_sel_b0 l_sel_b0 g_sel_b0 sar_ctrl_sel
a_rst_a l_rst_a g_rst_a sar_ctrl_rst
a_rst_b l_rst_b g_rst_b sar_ctrl_rst
a_aux_a4 l_aux_a4 g_aux_a4 sar_ctrl_aux
a_aux_a3 l_aux_a3 g_aux_a3 sar_ctrl_aux
a_aux_a2 l_aux_a2 g_aux_a2 sar_ctrl_aux
a_aux_a1 l_aux_a1 g_aux_a1 sar_ctrl_aux
a_aux_a0 l_aux_a0 g_aux_a0 sar_ctrl_aux
a_aux_b4 l_aux_b4 g_aux_b4 sar_ctrl_aux
a_aux_b3 l_aux_b3 g_aux_b3 sar_ctrl_aux
a_aux_b2 l_aux_b2 g_aux_b2 sar_ctrl_aux
a_aux_b1 l_aux_b1 g_aux_b1 sar_ctrl_aux
a_aux_b0 l_aux_b0 g_aux_b0 sar_ctrl_aux
a_data7 l_data7 g_data7 sar_ctrl_data
a_data6 l_data6 g_data6 sar_ctrl_data
a_data5 l_data5 g_data5 sar_ctrl_data
a_data4 l_data4 g_data4 sar_ctrl_data
a_data3 l_data3 g_data3 sar_ctrl_data
a_data2 l_data2 g_data2 sar_ctrl_data
a_data1 l_data1 g_data1 sar_ctrl_data
a_data0 l_data0 g_data0 sar_ctrl_data
a_valid l_valid g_valid sar_ctrl_data
a_channel l_channel g_channel sar_ctrl_data

* output bridges
a_win_out [g_win_a1 g_win_a0 g_win_b1 g_win_b0]
+ [%vd(win_a1 vss) %vd(win_a0 vss) %vd(win_b1 vss) %vd(win_b0 vss)] sar_ctrl_win_out

a_sel_out [g_sel_a7 g_sel_a6 g_sel_a5 g_sel_a4 g_sel_a3 g_sel_a2 g_sel_a1 g_sel_a0
+ g_sel_b7 g_sel_b6 g_sel_b5 g_sel_b4 g_sel_b3 g_sel_b2 g_sel_b1 g_sel_b0]
+ [%vd(sel_a7 vss) %vd(sel_a6 vss) %vd(sel_a5 vss) %vd(sel_a4 vss) %vd(sel_a3 vss) %vd(sel_a2 vss)
+ %vd(sel_a1 vss) %vd(sel_a0 vss) %vd(sel_b7 vss) %vd(sel_b6 vss) %vd(sel_b5 vss) %vd(sel_b4 vss)
+ %vd(sel_b3 vss) %vd(sel_b2 vss) %vd(sel_b1 vss) %vd(sel_b0 vss)] sar_ctrl_sel_out

a_rst_out [g_rst_a g_rst_b] [%vd(rst_a vss) %vd(rst_b vss)] sar_ctrl_rst_out

a_aux_out [g_aux_a4 g_aux_a3 g_aux_a2 g_aux_a1 g_aux_a0
+ g_aux_b4 g_aux_b3 g_aux_b2 g_aux_b1 g_aux_b0]
+ [%vd(aux_a4 vss) %vd(aux_a3 vss) %vd(aux_a2 vss) %vd(aux_a1 vss) %vd(aux_a0 vss) %vd(aux_b4 vss)
+ %vd(aux_b3 vss) %vd(aux_b2 vss) %vd(aux_b1 vss) %vd(aux_b0 vss)] sar_ctrl_aux_out

a_data_out [g_data7 g_data6 g_data5 g_data4 g_data3 g_data2 g_data1 g_data0
+ g_valid g_channel]
+ [%vd(data7 vss) %vd(data6 vss) %vd(data5 vss) %vd(data4 vss) %vd(data3 vss) %vd(data2 vss)
+ %vd(data1 vss) %vd(data0 vss) %vd(valid vss) %vd(channel vss)] sar_ctrl_data_out

.ends sar_ctrl_cosim
