* topswitch
.subckt topswitch topp topn vcm smp vdd vss

* bootstrap referred to vcm
xsmpp smpb smp vdd vdd sg13_lv_pmos w=8u l=0.13u
xsmpn smpb smp vss vss sg13_lv_nmos w=4u l=0.13u
* slow fall keeps the bottom plate grounded until the gate has charged
xholdp hold smp vdd vdd sg13_lv_pmos w=1u l=0.13u
* the long device sits under the switched one with its gate at vdd, so the smp edges
* couple only a short gate into hold and cannot kick it below ground
xholdr hold_r vdd vss vss sg13_lv_nmos w=0.3u l=1u
xholdn hold smp hold_r vss sg13_lv_nmos w=0.3u l=0.13u
* 0.6 pf against about 90 ff of gate load
xcap boost bottom cap_cmim w=20u l=20u
xpre vdd gate boost boost sg13_lv_pmos w=2u l=0.13u
xbot bottom hold vss vss sg13_lv_nmos w=12u l=0.13u ng=3
xfol vcm gate bottom vss sg13_lv_nmos w=2u l=0.13u
xlift gate pgate boost boost sg13_lv_pmos w=4u l=0.13u
* strong pull-up turns the lift device off before the gate falls
xpgup pgate smp vdd vdd sg13_lv_pmos w=2u l=0.13u
xpgfol pgate gate bottom vss sg13_lv_nmos w=0.5u l=0.13u
xpgkick pgate smp bottom vss sg13_lv_nmos w=0.5u l=0.13u
* wide cascoded pull-down gives the sharp gate fall that sets the sampling instant
xcas gate vdd cascode vss sg13_lv_nmos w=16u l=0.13u ng=4
xoff cascode smpb vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* Follower holds the cascode source a threshold below vdd while tracking. A pmos to vdd let
* the rising smpb kick the node 0.15 v above vdd through xoff at ff and -40 c.
xcasup vdd smp cascode vss sg13_lv_nmos w=0.5u l=0.13u

* plate switches, about 29 ohm differential at tt and 47 ohm at ss, 1.08 v, -40 c with bcs capacitors
xshort topp gate topn vss sg13_lv_nmos w=30u l=0.13u ng=6
xcmp topp gate vcm vss sg13_lv_nmos w=15u l=0.13u ng=3
xcmn topn gate vcm vss sg13_lv_nmos w=15u l=0.13u ng=3

* injection return: the plate switches pull both top plates down about 40 mv as they open, so a
* delayed edge puts the charge back through a capacitor once they are off. this keeps the top
* plates near the comparator's 0.43 v and above ground at the msb trial.
* The long pmos with its gate at ground and the capacitor delay the edge until the plate
* switches are off. A long pmos switched by smp coupled its gate into lag_a and drove the node
* 0.38 v outside the rails at ff and -40 c.
* 0.35 um lets lag settle before en steps the top plates, which pulled it 0.17 v below ground
* through the return capacitors when the edge came later
xlagr lag_r vss vdd vdd sg13_lv_pmos w=0.3u l=0.35u
xlagp lag_a smp lag_r vdd sg13_lv_pmos w=0.3u l=0.13u
xlagc lag_a vss cap_cmim w=1.2u l=1.2u
xlagn lag_a smp vss vss sg13_lv_nmos w=0.3u l=0.13u
xlag2p lag_b lag_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlag2n lag_b lag_a vss vss sg13_lv_nmos w=0.3u l=0.13u
* drives the two return capacitors
xlag3p lag lag_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xlag3n lag lag_b vss vss sg13_lv_nmos w=1u l=0.13u
* 27 ff each, matched to the switch charge at tt and scaled with the switch width
xreturnp topp lag cap_cmim w=4.2u l=4.2u
xreturnn topn lag cap_cmim w=4.2u l=4.2u

.ends topswitch
