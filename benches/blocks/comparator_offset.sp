comparator input offset from a staircase, for mismatch samples

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/comparator.spice
.include ../../circuits/srlatch.spice

.param vdd=1.2
.param common=0.43
.option method=gear reltol=1e-4

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vground vss 0 0

* -15 mV to +15 mV in 0.5 mV steps, one strobe a step
vdiff diff 0 pwl(0 -15.25m 244n 15.25m)
binp inp_src 0 v={common}+v(diff)/2
binn inn_src 0 v={common}-v(diff)/2
rinp inp_src inp 50
rinn inn_src inn 50
cinp inp 0 0.55p
cinn inn 0 0.55p

vstrobe strobe_src 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
rstrobe strobe_src strobe 50

xdut inp inn strobe dec decb vdd vss comparator
cdec dec 0 15f
cdecb decb 0 15f
xlatch dec decb cmp cmp_b vdd vss srlatch

.tran 20p 244n
.save v(vdd) v(diff) v(cmp)

* offset is the input at the first strobe that keeps
.control
run
let half = mean(v(vdd))/2
meas tran flip when v(cmp)=$&half rise=1
let strobe_index = floor((flip - 1n)/4n)
let strobe_end = 1n + strobe_index*4n + 1.9n
meas tran input_at_flip find v(diff) at=$&strobe_end
let offset_mv = 1000*input_at_flip
echo "offset_mv = $&offset_mv"
.endc
.end
