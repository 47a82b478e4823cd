comparator decision time at 3 mV and 0.5 mV, both signs, real loads

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/comparator.spice
.include ../../circuits/srlatch.spice
.include ../../circuits/bitcells.spice

.param vdd=1.2
.param common=0.43
.option method=gear reltol=1e-4

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vground vss 0 0

* inputs through 50 ohm onto a dac-sized load, sign flips while in reset
vdiff diff 0 pwl(0 3m 3.5n 3m 3.6n -3m 7.5n -3m 7.6n 0.5m 11.5n 0.5m 11.6n -0.5m)
binp inp_src 0 v={common}+v(diff)/2
binn inn_src 0 v={common}-v(diff)/2
rinp inp_src inp 50
rinn inn_src inn 50
cinp inp 0 0.55p
cinn inn 0 0.55p

* strobe high 1..3, 5..7, 9..11, 13..15 ns
vstrobe strobe_src 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
rstrobe strobe_src strobe 50

xdut inp inn strobe dec decb vdd vss comparator
xwire_dec dec vss cparasitic c=5f
xwire_decb decb vss cparasitic c=5f
xlatch dec decb cmp cmp_b vdd vss srlatch
xcells dec decb strobe vss vss vss vss vss vss vss vss vss
+ q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd vss bitcells

.tran 2p 16n
.save v(vdd) v(strobe) v(dec) v(decb)

.control
run
let half = mean(v(vdd))/2
meas tran t_3mv_pos trig v(strobe) val=$&half rise=1 targ v(dec) val=$&half rise=1
meas tran t_3mv_neg trig v(strobe) val=$&half rise=2 targ v(decb) val=$&half rise=1
meas tran t_0p5mv_pos trig v(strobe) val=$&half rise=3 targ v(dec) val=$&half rise=2
meas tran t_0p5mv_neg trig v(strobe) val=$&half rise=4 targ v(decb) val=$&half rise=2
meas tran wrong_dec_max max v(dec) from=5n to=9n
meas tran wrong_decb_max max v(decb) from=1n to=5n
let decision_3mv_ps = 1e12*(t_3mv_pos + t_3mv_neg + abs(t_3mv_pos - t_3mv_neg))/2
let decision_0p5mv_ps = 1e12*(t_0p5mv_pos + t_0p5mv_neg + abs(t_0p5mv_pos - t_0p5mv_neg))/2
let wrong_output_v = (wrong_dec_max + wrong_decb_max + abs(wrong_dec_max - wrong_decb_max))/2
echo "decision_3mv_ps = $&decision_3mv_ps"
echo "decision_0p5mv_ps = $&decision_0p5mv_ps"
echo "wrong_output_v = $&wrong_output_v"
.endc
.end
