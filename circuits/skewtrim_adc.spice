* skewtrim_adc
.subckt skewtrim_adc vinp vinn vref vcm clk rst_n trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 data7 data6 data5 data4 data3 data2 data1 data0 valid channel vdd vss

* input and top-plate switches
xcore vinp vinn vcm smp_a trk_a aux_a4 aux_a3 aux_a2 aux_a1 aux_a0 smp_b trk_b aux_b4 aux_b3 aux_b2 aux_b1 aux_b0 topp_a topn_a topp_b topn_b bpa8 bpa7 bpa6 bpa5 bpa4 bpa3 bpa2 bpa1 bpa0 bna8 bna7 bna6 bna5 bna4 bna3 bna2 bna1 bna0 bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 bpb0 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 bnb0 vdd vss core

* channels
xch_a topp_a topn_a bpa8 bpa7 bpa6 bpa5 bpa4 bpa3 bpa2 bpa1 bpa0 bna8 bna7 bna6 bna5 bna4 bna3 bna2 bna1 bna0 strobe_a rst_a sel_a7 sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0 en_a vref q_a7 q_a6 q_a5 q_a4 q_a3 q_a2 q_a1 q_a0 cmp_a vdd vss channel
xch_b topp_b topn_b bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 bpb0 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 bnb0 strobe_b rst_b sel_b7 sel_b6 sel_b5 sel_b4 sel_b3 sel_b2 sel_b1 sel_b0 en_b vref q_b7 q_b6 q_b5 q_b4 q_b3 q_b2 q_b1 q_b0 cmp_b vdd vss channel

* clock phases
xphase clk win_a1 win_a0 win_b1 win_b0 smp_a trk_a en_a strobe_a smp_b trk_b en_b strobe_b clk_logic vdd vss phasegen

* conversion logic
xlogic clk_logic rst_n trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 q_a7 q_a6 q_a5 q_a4 q_a3 q_a2 q_a1 q_a0 q_b7 q_b6 q_b5 q_b4 q_b3 q_b2 q_b1 q_b0 win_a1 win_a0 win_b1 win_b0 sel_a7 sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0 sel_b7 sel_b6 sel_b5 sel_b4 sel_b3 sel_b2 sel_b1 sel_b0 rst_a rst_b aux_a4 aux_a3 aux_a2 aux_a1 aux_a0 aux_b4 aux_b3 aux_b2 aux_b1 aux_b0 data7 data6 data5 data4 data3 data2 data1 data0 valid channel vdd vss sar_ctrl_cosim

* decoupling, 21 pf on vref and 10 pf on vcm and vdd
xcref0 vref vss cap_cmim w=60u l=60u
xcref1 vref vss cap_cmim w=60u l=60u
xcref2 vref vss cap_cmim w=60u l=60u
xcref3 vref vss cap_cmim w=60u l=60u
xccm0 vcm vss cap_cmim w=60u l=60u
xccm1 vcm vss cap_cmim w=60u l=60u
xcdd0 vdd vss cap_cmim w=60u l=60u
xcdd1 vdd vss cap_cmim w=60u l=60u

* wire loads
xwref vref vss cparasitic c=40f
xwcm vcm vss cparasitic c=40f
xwclk clk vss cparasitic c=20f
.ends skewtrim_adc
