* bitcells
.subckt bitcells dec decb strobe rst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd vss

* decision valid, gated by strobe
xvalid_ps valid_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xvalid_pd valid_or dec vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvalid_pdb valid_b decb valid_or vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvalid_ns valid_b strobe valid_and vss sg13_lv_nmos w=1u l=0.13u ng=1
xvalid_nd valid_and dec vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xvalid_ndb valid_and decb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xvalid_p valid valid_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xvalid_n valid valid_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* clear, gated by strobe
xclear_ps clear_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclear_pdb clear_b decb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclear_ns clear_b strobe clear_and vss sg13_lv_nmos w=1u l=0.13u ng=1
xclear_ndb clear_and decb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclear_p clear clear_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xclear_n clear clear_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* bit 7, 3x for the msb driver gates
xlatch7_pb qb7 q7 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xlatch7_nb qb7 q7 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xlatch7_pq q7 qb7 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xlatch7_nq q7 qb7 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
xreset7 qb7 rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xclear7_s q7 sel7 clear7 vss sg13_lv_nmos w=3u l=0.13u ng=1
xclear7_c clear7 clear vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xnext7_s qb6 sel7 next7 vss sg13_lv_nmos w=2u l=0.13u ng=1
xnext7_v next7 valid vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* armed from the strobe until the pointer leaves, a dynamic node for a few hundred ps
xarmed7_p armed7_b sel7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xarmed7_ns armed7_b strobe armed7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xarmed7_nl armed7 sel7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* raises the next trial at the end of an undecided strobe
xlate7_a late7 armed7_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xlate7_s q6 strobe late7 vdd sg13_lv_pmos w=3u l=0.13u ng=1

* bit 6, 2x for its driver gates
xlatch6_pb qb6 q6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xlatch6_nb qb6 q6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xlatch6_pq q6 qb6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* weak, so the late pull-up of the cell above wins
xlatch6_nq q6 qb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xreset6 q6 rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclear6_s q6 sel6 clear6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xclear6_c clear6 clear vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xnext6_s qb5 sel6 next6 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext6_v next6 valid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xarmed6_p armed6_b sel6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xarmed6_ns armed6_b strobe armed6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xarmed6_nl armed6 sel6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlate6_a late6 armed6_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xlate6_s q5 strobe late6 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* bit 5
xlatch5_pb qb5 q5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch5_nb qb5 q5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlatch5_pq q5 qb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch5_nq q5 qb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xreset5 q5 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclear5_s q5 sel5 clear5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xclear5_c clear5 clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext5_s qb4 sel5 next5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext5_v next5 valid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xarmed5_p armed5_b sel5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xarmed5_ns armed5_b strobe armed5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xarmed5_nl armed5 sel5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlate5_a late5 armed5_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xlate5_s q4 strobe late5 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* bit 4
xlatch4_pb qb4 q4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch4_nb qb4 q4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlatch4_pq q4 qb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch4_nq q4 qb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xreset4 q4 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclear4_s q4 sel4 clear4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xclear4_c clear4 clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext4_s qb3 sel4 next4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext4_v next4 valid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xarmed4_p armed4_b sel4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xarmed4_ns armed4_b strobe armed4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xarmed4_nl armed4 sel4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlate4_a late4 armed4_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xlate4_s q3 strobe late4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* bit 3
xlatch3_pb qb3 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch3_nb qb3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlatch3_pq q3 qb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch3_nq q3 qb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xreset3 q3 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclear3_s q3 sel3 clear3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xclear3_c clear3 clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext3_s qb2 sel3 next3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext3_v next3 valid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xarmed3_p armed3_b sel3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xarmed3_ns armed3_b strobe armed3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xarmed3_nl armed3 sel3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlate3_a late3 armed3_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xlate3_s q2 strobe late3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* bit 2
xlatch2_pb qb2 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch2_nb qb2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlatch2_pq q2 qb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch2_nq q2 qb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xreset2 q2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclear2_s q2 sel2 clear2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xclear2_c clear2 clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext2_s qb1 sel2 next2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext2_v next2 valid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xarmed2_p armed2_b sel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xarmed2_ns armed2_b strobe armed2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xarmed2_nl armed2 sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlate2_a late2 armed2_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xlate2_s q1 strobe late2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* bit 1
xlatch1_pb qb1 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch1_nb qb1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlatch1_pq q1 qb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch1_nq q1 qb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xreset1 q1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclear1_s q1 sel1 clear1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xclear1_c clear1 clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext1_s qb0 sel1 next1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnext1_v next1 valid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xarmed1_p armed1_b sel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xarmed1_ns armed1_b strobe armed1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xarmed1_nl armed1 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlate1_a late1 armed1_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xlate1_s q0 strobe late1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* bit 0
xlatch0_pb qb0 q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch0_nb qb0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlatch0_pq q0 qb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlatch0_nq q0 qb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xreset0 q0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclear0_s q0 sel0 clear0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xclear0_c clear0 clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bitcells
