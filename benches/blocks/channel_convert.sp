channel conversion of three dc inputs, code and dac residue at the strobes

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/cdac.spice
.include ../../circuits/bitcells.spice
.include ../../circuits/comparator.spice
.include ../../circuits/srlatch.spice
.include ../../circuits/channel.spice

.param vdd=1.2
.param vref=0.8
.param vcm=0.6
.param vin_diff=0.139375
.option method=gear reltol=1e-4

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vground vss 0 0
vreference vref_src 0 {vref}
rreference vref_src vref 5
cdecouple vref 0 20p
vcommon vcm_src 0 {vcm}
rcommon vcm_src vcm 5

* dc input through 50 ohm a side
vinput_p inp_src 0 {vcm + vin_diff/2}
rinput_p inp_src inp 50
vinput_n inn_src 0 {vcm - vin_diff/2}
rinput_n inn_src inn 50

* sampling: top plates open at 8 ns, input switches at 8.15 ns, drivers on at 8.3 ns
vsmp smp_src 0 pwl(0 {vdd} 8n {vdd} 8.04n 0)
vsmp_b smp_b_src 0 pwl(0 0 8n 0 8.04n {vdd})
vtrk trk_src 0 pwl(0 {vdd} 8.15n {vdd} 8.19n 0)
vtrk_b trk_b_src 0 pwl(0 0 8.15n 0 8.19n {vdd})
ven en_src 0 pwl(0 0 8.3n 0 8.34n {vdd} 40n {vdd} 40.04n 0)
rsmp smp_src smp 50
rsmp_b smp_b_src smp_b 50
rtrk trk_src trk 50
rtrk_b trk_b_src trk_b 50
ren en_src en 50

* bit cells reset in cycle 8, then one bit a cycle from 8 ns
vstrobe strobe_src 0 pwl(
+ 0 0  10n 0  10.04n {vdd}  12n {vdd}
+ 12.04n 0  14n 0  14.04n {vdd}  16n {vdd}
+ 16.04n 0  18n 0  18.04n {vdd}  20n {vdd}
+ 20.04n 0  22n 0  22.04n {vdd}  24n {vdd}
+ 24.04n 0  26n 0  26.04n {vdd}  28n {vdd}
+ 28.04n 0  30n 0  30.04n {vdd}  32n {vdd}
+ 32.04n 0  34n 0  34.04n {vdd}  36n {vdd}
+ 36.04n 0  38n 0  38.04n {vdd}  40n {vdd}
+ 40.04n 0)
vrst rst_src 0 pwl(
+ 0 0  2n 0  2.04n {vdd}  6n {vdd}
+ 6.04n 0)
vsel7 sel7_src 0 pwl(
+ 0 0  8.3n 0  8.34n {vdd}  12.3n {vdd}
+ 12.34n 0)
vsel6 sel6_src 0 pwl(
+ 0 0  12.3n 0  12.34n {vdd}  16.3n {vdd}
+ 16.34n 0)
vsel5 sel5_src 0 pwl(
+ 0 0  16.3n 0  16.34n {vdd}  20.3n {vdd}
+ 20.34n 0)
vsel4 sel4_src 0 pwl(
+ 0 0  20.3n 0  20.34n {vdd}  24.3n {vdd}
+ 24.34n 0)
vsel3 sel3_src 0 pwl(
+ 0 0  24.3n 0  24.34n {vdd}  28.3n {vdd}
+ 28.34n 0)
vsel2 sel2_src 0 pwl(
+ 0 0  28.3n 0  28.34n {vdd}  32.3n {vdd}
+ 32.34n 0)
vsel1 sel1_src 0 pwl(
+ 0 0  32.3n 0  32.34n {vdd}  36.3n {vdd}
+ 36.34n 0)
vsel0 sel0_src 0 pwl(
+ 0 0  36.3n 0  36.34n {vdd}  40.3n {vdd}
+ 40.34n 0)
rstrobe strobe_src strobe 50
rrst rst_src rst 50
rsel7 sel7_src sel7 50
rsel6 sel6_src sel6 50
rsel5 sel5_src sel5 50
rsel4 sel4_src sel4 50
rsel3 sel3_src sel3 50
rsel2 sel2_src sel2 50
rsel1 sel1_src sel1 50
rsel0 sel0_src sel0 50

* top plate and input switches
xhold_pn topp smp vcm vss sg13_lv_nmos w=4u l=0.13u ng=1
xhold_pp topp smp_b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2
xhold_nn topn smp vcm vss sg13_lv_nmos w=4u l=0.13u ng=1
xhold_np topn smp_b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtrack_p8_n bp8 trk inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_p8_p bp8 trk_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_p7_n bp7 trk inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_p7_p bp7 trk_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_p6_n bp6 trk inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_p6_p bp6 trk_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_p5_n bp5 trk inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_p5_p bp5 trk_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_p4_n bp4 trk inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_p4_p bp4 trk_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_p3_n bp3 trk inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_p3_p bp3 trk_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_p2_n bp2 trk inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_p2_p bp2 trk_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_p1_n bp1 trk inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_p1_p bp1 trk_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_p0_n bp0 trk inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_p0_p bp0 trk_b inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_n8_n bn8 trk inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_n8_p bn8 trk_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_n7_n bn7 trk inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_n7_p bn7 trk_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_n6_n bn6 trk inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_n6_p bn6 trk_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_n5_n bn5 trk inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_n5_p bn5 trk_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_n4_n bn4 trk inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_n4_p bn4 trk_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_n3_n bn3 trk inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_n3_p bn3 trk_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_n2_n bn2 trk inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_n2_p bn2 trk_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_n1_n bn1 trk inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_n1_p bn1 trk_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrack_n0_n bn0 trk inn vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrack_n0_p bn0 trk_b inn vdd sg13_lv_pmos w=2u l=0.13u ng=1

xdut topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ strobe rst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 en vref q7 q6 q5 q4 q3 q2 q1 q0 cmp vdd vss channel

.tran 25p 40.5n
.save v(vdd) v(inp) v(inn) v(topp) v(topn) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)

.control
* 0.3 lsb above the edge of code 150, and 0.5 lsb into codes 250 and 5
let expected = vector(3)
let expected[0] = 150
let expected[1] = 250
let expected[2] = 5
let codes = vector(3)
let worst = vector(3)
let case = 0
foreach input 0.139375 0.765625 -0.765625
  alterparam vin_diff = $input
  reset
  run
  meas tran supply find v(vdd) at=40n
  let half = supply/2

* code at the start of cycle 8
  let code = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(q$bit) at=40n
    if level > half
      let code = code + weight
    end
    let weight = weight/2
  end

* top plates just before each strobe against a straight-line fit of the ideal trial values
  let trial = vector(8)
  let top_diff = vector(8)
  let p = 0
  while p < 8
    let step = 2^(7 - p)
    let trial[p] = floor(code/(2*step))*2*step + step
    let strobe_time = 10n + 4n*p - 5p
    meas tran top_n_now find v(topn) at=$&strobe_time
    meas tran top_p_now find v(topp) at=$&strobe_time
    let top_diff[p] = top_n_now - top_p_now
    let p = p + 1
  end
  meas tran input_p find v(inp) at=7.9n
  meas tran input_n find v(inn) at=7.9n
  let ideal = input_p - input_n + 0.8*(1 - 2*trial/256)
  let gain = (mean(ideal*top_diff) - mean(ideal)*mean(top_diff))/(mean(ideal*ideal) - mean(ideal)^2)
  let offset = mean(top_diff) - gain*mean(ideal)
  let residue = abs(top_diff - gain*ideal - offset)/(gain*0.00625)
  let codes[case] = code
  let worst[case] = vecmax(residue)
  let case = case + 1
end

let code_edge = codes[0]
let code_top = codes[1]
let code_bottom = codes[2]
let code_error = vecmax(abs(codes - expected))
let residue_lsb = vecmax(worst)
echo "code_edge = $&code_edge"
echo "code_top = $&code_top"
echo "code_bottom = $&code_bottom"
echo "code_error = $&code_error"
echo "residue_lsb = $&residue_lsb"
.endc
.end
