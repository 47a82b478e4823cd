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

.ends core
