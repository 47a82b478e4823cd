on-resistance of the top-plate switches while smp is high
.include ../../circuits/topswitch.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=1.2

vsupply vdd 0 {vdd}
vcmsource cmsource 0 0.6
rcm cmsource vcm 5
vsmp smpsource 0 pwl(0 0 100p 0 130p {vdd})
rsmp smpsource smp 50

* differential test current from 1 ns on
iplus 0 topp pwl(0 0 1n 0 1.1n 100u)
iminus topn 0 pwl(0 0 1n 0 1.1n 100u)

xtop topp topn vcm smp vdd 0 topswitch

.control
tran 10p 3n
let difference = v(topp) - v(topn)
meas tran before find difference at=0.9n
meas tran after find difference at=2.9n
meas tran gate find v(xtop.gate) at=2.9n
let top_diff_ohms = (after - before)/100u
let top_gate_v = gate
print top_diff_ohms top_gate_v
.endc
.end
