* topswitch
.subckt topswitch topp topn vcm smp vdd vss

* bootstrap referred to vcm
xsmpp smpb smp vdd vdd sg13_lv_pmos w=8u l=0.13u
xsmpn smpb smp vss vss sg13_lv_nmos w=4u l=0.13u
* slow fall keeps the bottom plate grounded until the gate has charged
xholdp hold smp vdd vdd sg13_lv_pmos w=1u l=0.13u
xholdn hold smp vss vss sg13_lv_nmos w=0.3u l=1u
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
xcasup cascode smpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* plate switches, about 32 ohm differential at tt and 50 ohm at ss, 85 c
xshort topp gate topn vss sg13_lv_nmos w=25u l=0.13u ng=6
xcmp topp gate vcm vss sg13_lv_nmos w=12.5u l=0.13u ng=3
xcmn topn gate vcm vss sg13_lv_nmos w=12.5u l=0.13u ng=3

.ends topswitch
