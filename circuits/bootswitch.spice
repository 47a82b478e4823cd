* bootswitch
.subckt bootswitch vin trk enb4 enb3 enb2 enb1 enb0 en4 en3 en2 en1 en0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss

* main bootstrap
* The trkb pull-up is sized for the extracted wire, so the switches open before en turns the DAC
* drivers on. A weaker one eased the cascode at 2 vppd, ff and -40 c (1.68 v with 4 um and 1.45 v
* with 0.8 um on the schematic), but left the switches on into the readout of the drawn core.
xtrkp trkb trk vdd vdd sg13_lv_pmos w=3u l=0.13u
xtrkn trkb trk vss vss sg13_lv_nmos w=2u l=0.13u
* Slow fall keeps every bottom plate grounded until the gates have charged, else the
* bottom plates are pulled below ground before the followers take them to vin. The pull-down
* is sized for 40 ff of extracted wire on hold.
xholdp hold trk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xholdn hold trk vss vss sg13_lv_nmos w=0.8u l=1u
* 0.86 pf against about 170 ff of gate, junction and extracted wire gives vgs near 0.85 vdd
xcap boost bottom cap_cmim w=24u l=24u
xpre vdd gate boost boost sg13_lv_pmos w=2u l=0.13u
* sinks the gate charging current while hold is high
xbot bottom hold vss vss sg13_lv_nmos w=12u l=0.13u ng=3
xfol vin gate bottom vss sg13_lv_nmos w=2u l=0.13u
xlift gate pgate boost boost sg13_lv_pmos w=4u l=0.13u
xpgup pgate trk vdd vdd sg13_lv_pmos w=2u l=0.13u
xpgfol pgate gate bottom vss sg13_lv_nmos w=0.5u l=0.13u
xpgkick pgate trk bottom vss sg13_lv_nmos w=0.5u l=0.13u
* twice the pull-down width, so the cascode source stays up while the gate is high
xcas gate vdd cascode vss sg13_lv_nmos w=24u l=0.13u ng=6
xoff cascode trkb vss vss sg13_lv_nmos w=12u l=0.13u ng=3
* follower holds the cascode source a threshold below vdd while tracking, so trkb cannot kick it above vdd
xcasup vdd trk cascode vss sg13_lv_nmos w=0.5u l=0.13u

* main branches, about 60 ps each with the switch at a fifth of the branch
xmain7 vin gate node7 vss sg13_lv_nmos w=26u l=0.13u ng=8
xrmain7 node7 b7 vss rppd w=4u l=1.98u
xmain6 vin gate node6 vss sg13_lv_nmos w=13u l=0.13u ng=4
xrmain6 node6 b6 vss rppd w=2u l=1.91u
xmain5 vin gate node5 vss sg13_lv_nmos w=6.5u l=0.13u ng=2
xrmain5 node5 b5 vss rppd w=1u l=1.9u
xmain4 vin gate node4 vss sg13_lv_nmos w=3.25u l=0.13u
xrmain4 node4 b4 vss rppd w=0.5u l=1.76u
* bits 3 and below are shortened for the wire and driver load on their plates
xmain3 vin gate node3 vss sg13_lv_nmos w=1.62u l=0.13u
xrmain3 node3 b3 vss rppd w=0.5u l=3.21u
xmain2 vin gate node2 vss sg13_lv_nmos w=0.8u l=0.13u
xrmain2 node2 b2 vss rppd w=0.5u l=5.72u
xmain1 vin gate node1 vss sg13_lv_nmos w=0.8u l=0.13u
xrmain1 node1 b1 vss rppd w=0.5u l=7.75u
xmain0 vin gate node0 vss sg13_lv_nmos w=0.8u l=0.13u
xrmain0 node0 b0 vss rppd w=0.5u l=10.2u
xmain8 vin gate node8 vss sg13_lv_nmos w=0.8u l=0.13u
xrmain8 node8 b8 vss rppd w=0.5u l=10.2u

* Every aux bootstrap tracks at every code: its bottom plate follows vin and its boost node
* vin + vdd, driven by the main gate. The trim bit only sets the latch between them (lift and
* latch, tie and pgfol): set, the aux gate sits on the boost node; clear, on the bottom plate, and
* the switch is off at zero vgs. The kick sets it at the start of tracking, trkb clears it.
* The kick and gate pull-down pairs are the same size, because the cascode node follows vin in
* the clear state and the kick node in the set state, so the input sees the same junctions.

* aux 4 on bit 7
xcap4 boost4 bottom4 cap_cmim w=21.2u l=21.2u
xpre4 vdd gate boost4 boost4 sg13_lv_pmos w=1.5u l=0.13u
xfol4 vin gate bottom4 vss sg13_lv_nmos w=0.5u l=0.13u
xhold4 bottom4 hold vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xlift4 gate4 pgate4 boost4 boost4 sg13_lv_pmos w=2u l=0.13u
xlatch4 gate4 pgate4 bottom4 vss sg13_lv_nmos w=0.5u l=0.13u
xtie4 pgate4 gate4 boost4 boost4 sg13_lv_pmos w=0.5u l=0.3u
xreset4 pgate4 gate boost4 boost4 sg13_lv_pmos w=2u l=0.13u
xpgfol4 pgate4 gate4 bottom4 vss sg13_lv_nmos w=0.5u l=0.5u
xkcas4 pgate4 vdd kick4 vss sg13_lv_nmos w=9u l=0.13u ng=3
xkick4 kick4 en4 bottom4 vss sg13_lv_nmos w=6u l=0.13u ng=3
xcas4 gate4 vdd cascode4 vss sg13_lv_nmos w=9u l=0.13u ng=3
xoff4 cascode4 enb4 bottom4 vss sg13_lv_nmos w=6u l=0.13u ng=3
xaux4 vin gate4 auxnode4 vss sg13_lv_nmos w=40u l=0.13u ng=12
xraux4 auxnode4 b7 vss rppd w=4u l=1.75u

* aux 3 on bit 6
xcap3 boost3 bottom3 cap_cmim w=16.2u l=16.2u
xpre3 vdd gate boost3 boost3 sg13_lv_pmos w=1.5u l=0.13u
xfol3 vin gate bottom3 vss sg13_lv_nmos w=0.5u l=0.13u
xhold3 bottom3 hold vss vss sg13_lv_nmos w=2u l=0.13u
xlift3 gate3 pgate3 boost3 boost3 sg13_lv_pmos w=1u l=0.13u
xlatch3 gate3 pgate3 bottom3 vss sg13_lv_nmos w=0.5u l=0.13u
xtie3 pgate3 gate3 boost3 boost3 sg13_lv_pmos w=0.5u l=0.3u
xreset3 pgate3 gate boost3 boost3 sg13_lv_pmos w=2u l=0.13u
xpgfol3 pgate3 gate3 bottom3 vss sg13_lv_nmos w=0.5u l=0.5u
xkcas3 pgate3 vdd kick3 vss sg13_lv_nmos w=6u l=0.13u ng=2
xkick3 kick3 en3 bottom3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xcas3 gate3 vdd cascode3 vss sg13_lv_nmos w=6u l=0.13u ng=2
xoff3 cascode3 enb3 bottom3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xaux3 vin gate3 auxnode3 vss sg13_lv_nmos w=20u l=0.13u ng=6
xraux3 auxnode3 b6 vss rppd w=2u l=1.9u

* aux 2 on bit 5
xcap2 boost2 bottom2 cap_cmim w=15u l=15u
xpre2 vdd gate boost2 boost2 sg13_lv_pmos w=1.5u l=0.13u
xfol2 vin gate bottom2 vss sg13_lv_nmos w=0.5u l=0.13u
xhold2 bottom2 hold vss vss sg13_lv_nmos w=1u l=0.13u
xlift2 gate2 pgate2 boost2 boost2 sg13_lv_pmos w=1u l=0.13u
xlatch2 gate2 pgate2 bottom2 vss sg13_lv_nmos w=0.5u l=0.13u
xtie2 pgate2 gate2 boost2 boost2 sg13_lv_pmos w=0.5u l=0.3u
xreset2 pgate2 gate boost2 boost2 sg13_lv_pmos w=2u l=0.13u
xpgfol2 pgate2 gate2 bottom2 vss sg13_lv_nmos w=0.5u l=0.5u
xkcas2 pgate2 vdd kick2 vss sg13_lv_nmos w=3u l=0.13u
xkick2 kick2 en2 bottom2 vss sg13_lv_nmos w=2u l=0.13u
xcas2 gate2 vdd cascode2 vss sg13_lv_nmos w=3u l=0.13u
xoff2 cascode2 enb2 bottom2 vss sg13_lv_nmos w=2u l=0.13u
xaux2 vin gate2 auxnode2 vss sg13_lv_nmos w=10u l=0.13u ng=3
xraux2 auxnode2 b5 vss rppd w=1u l=1.77u

* aux 1 on bit 4
xcap1 boost1 bottom1 cap_cmim w=15u l=15u
xpre1 vdd gate boost1 boost1 sg13_lv_pmos w=1.5u l=0.13u
xfol1 vin gate bottom1 vss sg13_lv_nmos w=0.5u l=0.13u
xhold1 bottom1 hold vss vss sg13_lv_nmos w=1u l=0.13u
xlift1 gate1 pgate1 boost1 boost1 sg13_lv_pmos w=1u l=0.13u
xlatch1 gate1 pgate1 bottom1 vss sg13_lv_nmos w=0.5u l=0.13u
xtie1 pgate1 gate1 boost1 boost1 sg13_lv_pmos w=0.5u l=0.3u
xreset1 pgate1 gate boost1 boost1 sg13_lv_pmos w=2u l=0.13u
xpgfol1 pgate1 gate1 bottom1 vss sg13_lv_nmos w=0.5u l=0.5u
xkcas1 pgate1 vdd kick1 vss sg13_lv_nmos w=3u l=0.13u
xkick1 kick1 en1 bottom1 vss sg13_lv_nmos w=2u l=0.13u
xcas1 gate1 vdd cascode1 vss sg13_lv_nmos w=3u l=0.13u
xoff1 cascode1 enb1 bottom1 vss sg13_lv_nmos w=2u l=0.13u
xaux1 vin gate1 auxnode1 vss sg13_lv_nmos w=5u l=0.13u ng=2
xraux1 auxnode1 b4 vss rppd w=0.5u l=1.85u

* aux 0 on bit 3
xcap0 boost0 bottom0 cap_cmim w=15u l=15u
xpre0 vdd gate boost0 boost0 sg13_lv_pmos w=1.5u l=0.13u
xfol0 vin gate bottom0 vss sg13_lv_nmos w=0.5u l=0.13u
xhold0 bottom0 hold vss vss sg13_lv_nmos w=1u l=0.13u
xlift0 gate0 pgate0 boost0 boost0 sg13_lv_pmos w=1u l=0.13u
xlatch0 gate0 pgate0 bottom0 vss sg13_lv_nmos w=0.5u l=0.13u
xtie0 pgate0 gate0 boost0 boost0 sg13_lv_pmos w=0.5u l=0.3u
xreset0 pgate0 gate boost0 boost0 sg13_lv_pmos w=2u l=0.13u
xpgfol0 pgate0 gate0 bottom0 vss sg13_lv_nmos w=0.5u l=0.5u
xkcas0 pgate0 vdd kick0 vss sg13_lv_nmos w=3u l=0.13u
xkick0 kick0 en0 bottom0 vss sg13_lv_nmos w=2u l=0.13u
xcas0 gate0 vdd cascode0 vss sg13_lv_nmos w=3u l=0.13u
xoff0 cascode0 enb0 bottom0 vss sg13_lv_nmos w=2u l=0.13u
xaux0 vin gate0 auxnode0 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xraux0 auxnode0 b3 vss rppd w=0.5u l=4u

.ends bootswitch
