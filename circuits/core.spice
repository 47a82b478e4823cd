* core
.subckt core vinp vinn vcm smp_a trk_a aux_a4 aux_a3 aux_a2 aux_a1 aux_a0
+ smp_b trk_b aux_b4 aux_b3 aux_b2 aux_b1 aux_b0 topp_a topn_a topp_b topn_b
+ bpa8 bpa7 bpa6 bpa5 bpa4 bpa3 bpa2 bpa1 bpa0
+ bna8 bna7 bna6 bna5 bna4 bna3 bna2 bna1 bna0
+ bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 bpb0
+ bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 bnb0
+ vdd vss

* channel a
xbootpa vinp trk_a enb_a4 enb_a3 enb_a2 enb_a1 enb_a0 en_a4 en_a3 en_a2 en_a1 en_a0
+ bpa8 bpa7 bpa6 bpa5 bpa4 bpa3 bpa2 bpa1 bpa0 vdd vss bootswitch
xbootna vinn trk_a enb_a4 enb_a3 enb_a2 enb_a1 enb_a0 en_a4 en_a3 en_a2 en_a1 en_a0
+ bna8 bna7 bna6 bna5 bna4 bna3 bna2 bna1 bna0 vdd vss bootswitch
xenablea trk_a aux_a4 aux_a3 aux_a2 aux_a1 aux_a0
+ enb_a4 enb_a3 enb_a2 enb_a1 enb_a0 en_a4 en_a3 en_a2 en_a1 en_a0 vdd vss auxenable
xtopa topp_a topn_a vcm smp_a vdd vss topswitch

* channel b
xbootpb vinp trk_b enb_b4 enb_b3 enb_b2 enb_b1 enb_b0 en_b4 en_b3 en_b2 en_b1 en_b0
+ bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 bpb0 vdd vss bootswitch
xbootnb vinn trk_b enb_b4 enb_b3 enb_b2 enb_b1 enb_b0 en_b4 en_b3 en_b2 en_b1 en_b0
+ bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 bnb0 vdd vss bootswitch
xenableb trk_b aux_b4 aux_b3 aux_b2 aux_b1 aux_b0
+ enb_b4 enb_b3 enb_b2 enb_b1 enb_b0 en_b4 en_b3 en_b2 en_b1 en_b0 vdd vss auxenable
xtopb topp_b topn_b vcm smp_b vdd vss topswitch

* estimated wiring, inputs to both channels
xwinp vinp vss cparasitic c=30f
xwinn vinn vss cparasitic c=30f

* estimated wiring, bottom plates to the arrays
xwpa8 bpa8 vss cparasitic c=4f
xwpa7 bpa7 vss cparasitic c=8f
xwpa6 bpa6 vss cparasitic c=8f
xwpa5 bpa5 vss cparasitic c=4f
xwpa4 bpa4 vss cparasitic c=4f
xwpa3 bpa3 vss cparasitic c=4f
xwpa2 bpa2 vss cparasitic c=4f
xwpa1 bpa1 vss cparasitic c=4f
xwpa0 bpa0 vss cparasitic c=4f
xwna8 bna8 vss cparasitic c=4f
xwna7 bna7 vss cparasitic c=8f
xwna6 bna6 vss cparasitic c=8f
xwna5 bna5 vss cparasitic c=4f
xwna4 bna4 vss cparasitic c=4f
xwna3 bna3 vss cparasitic c=4f
xwna2 bna2 vss cparasitic c=4f
xwna1 bna1 vss cparasitic c=4f
xwna0 bna0 vss cparasitic c=4f
xwpb8 bpb8 vss cparasitic c=4f
xwpb7 bpb7 vss cparasitic c=8f
xwpb6 bpb6 vss cparasitic c=8f
xwpb5 bpb5 vss cparasitic c=4f
xwpb4 bpb4 vss cparasitic c=4f
xwpb3 bpb3 vss cparasitic c=4f
xwpb2 bpb2 vss cparasitic c=4f
xwpb1 bpb1 vss cparasitic c=4f
xwpb0 bpb0 vss cparasitic c=4f
xwnb8 bnb8 vss cparasitic c=4f
xwnb7 bnb7 vss cparasitic c=8f
xwnb6 bnb6 vss cparasitic c=8f
xwnb5 bnb5 vss cparasitic c=4f
xwnb4 bnb4 vss cparasitic c=4f
xwnb3 bnb3 vss cparasitic c=4f
xwnb2 bnb2 vss cparasitic c=4f
xwnb1 bnb1 vss cparasitic c=4f
xwnb0 bnb0 vss cparasitic c=4f

* estimated wiring, shared enables across both sides of a channel
xwenb_a4 enb_a4 vss cparasitic c=5f
xwenb_a3 enb_a3 vss cparasitic c=5f
xwenb_a2 enb_a2 vss cparasitic c=5f
xwenb_a1 enb_a1 vss cparasitic c=5f
xwenb_a0 enb_a0 vss cparasitic c=5f
xwen_a4 en_a4 vss cparasitic c=5f
xwen_a3 en_a3 vss cparasitic c=5f
xwen_a2 en_a2 vss cparasitic c=5f
xwen_a1 en_a1 vss cparasitic c=5f
xwen_a0 en_a0 vss cparasitic c=5f
xwenb_b4 enb_b4 vss cparasitic c=5f
xwenb_b3 enb_b3 vss cparasitic c=5f
xwenb_b2 enb_b2 vss cparasitic c=5f
xwenb_b1 enb_b1 vss cparasitic c=5f
xwenb_b0 enb_b0 vss cparasitic c=5f
xwen_b4 en_b4 vss cparasitic c=5f
xwen_b3 en_b3 vss cparasitic c=5f
xwen_b2 en_b2 vss cparasitic c=5f
xwen_b1 en_b1 vss cparasitic c=5f
xwen_b0 en_b0 vss cparasitic c=5f

.ends core
