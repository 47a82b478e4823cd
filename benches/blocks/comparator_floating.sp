comparator threshold with floating top plates, against the same devices driven through 50 ohm

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/comparator.spice
.include ../../circuits/srlatch.spice
.include ../../circuits/bitcells.spice
.include ../../circuits/topswitch.spice

.param vdd=1.2
* floating=1: top plates held by capacitance alone; floating=0: driven through 50 ohm
.param floating=1
* top-plate common mode at the strobe, and the differential under test
.param common=0.43
.param diff=0
.param attenuation=0.84
.option method=gear reltol=1e-4 seed=1

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vground vss 0 0
vcommon vcm_src 0 0.6
rcommon vcm_src vcm 5
ccommon vcm 0 10p

* the comparator comes first, so a seed draws the same devices whatever else changes
xdut topa topb strobe dec decb vdd vss comparator
xlatch dec decb cmp cmp_b vdd vss srlatch
xcells dec decb strobe rst vdd vss vss vss vss vss vss vss
+ q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd vss bitcells
cdec dec 0 5f
cdecb decb 0 5f
xtop topa topb vcm smp vdd vss topswitch

* 4 ns of tracking, then two strobes; the bit 7 cell takes the first decision
vsmp smp_src 0 pwl(0 {vdd} 4n {vdd} 4.04n 0)
rsmp smp_src smp 50
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.04n 0)
rrst rst_src rst 50
vstrobe strobe_src 0 pwl(0 0 6n 0 6.04n {vdd} 8n {vdd} 8.04n 0 10n 0 10.04n {vdd} 12n {vdd} 12.04n 0)
rstrobe strobe_src strobe 50

* bottom plates: input common mode while tracking, then the dac's common mode and the differential
vbota bota_src 0 pwl(0 0.6 4.3n 0.6 4.5n {0.6 + (common - 0.6 + diff/2)/attenuation})
vbotb botb_src 0 pwl(0 0.6 4.3n 0.6 4.5n {0.6 + (common - 0.6 - diff/2)/attenuation})
rbota bota_src bota 200
rbotb botb_src botb 200
ca topa bota 0.55p
cb topb botb 0.55p
cwa topa 0 25f
cwb topb 0 25f

* driven variant
vdrva drva 0 {common + diff/2}
vdrvb drvb 0 {common - diff/2}
rdrva drva topa {floating > 0.5 ? 1e12 : 50}
rdrvb drvb topb {floating > 0.5 ? 1e12 : 50}

* the threshold by bisection, 0.125 mV resolution, on the differential found at the top plates
.control
let low = -0.016
let high = 0.016
let step = 0
while step < 8
  let middle = (low + high)/2
  alterparam diff = $&middle
  reset
  tran 10p 9n
  meas tran top_a find v(topa) at=5.95n
  meas tran top_b find v(topb) at=5.95n
  meas tran first find v(q7) at=8.5n
  if first > 0.6
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let ratio = (top_a - top_b)/middle
let top_common = (top_a + top_b)/2
let offset_mv = 1000*ratio*(low + high)/2
echo "offset_mv = $&offset_mv"
echo "top_common_v = $&top_common"
.endc
.end
