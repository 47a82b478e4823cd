bitcells sar loop, one normal conversion and one with an undecided comparison

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/bitcells.spice

.param vdd=1.2
.option method=gear reltol=1e-4

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vground vss 0 0

* conversion 1 converts 10110010 (178), cycles at 8 + 4p ns
* conversion 2 converts 01011101 (93), cycles at 48 + 4p ns, no decision in cycle 3 (bit 4)
* decisions come 0.6 ns into the strobe and return to zero 0.45 ns after it ends,
* 0.15 ns after the pointer has moved, to show that a stale decision is ignored
vstrobe strobe_src 0 pwl(
+ 0 0  10n 0  10.040n {vdd}  12n {vdd}
+ 12.040n 0  14n 0  14.040n {vdd}  16n {vdd}
+ 16.040n 0  18n 0  18.040n {vdd}  20n {vdd}
+ 20.040n 0  22n 0  22.040n {vdd}  24n {vdd}
+ 24.040n 0  26n 0  26.040n {vdd}  28n {vdd}
+ 28.040n 0  30n 0  30.040n {vdd}  32n {vdd}
+ 32.040n 0  34n 0  34.040n {vdd}  36n {vdd}
+ 36.040n 0  38n 0  38.040n {vdd}  40n {vdd}
+ 40.040n 0  50n 0  50.040n {vdd}  52n {vdd}
+ 52.040n 0  54n 0  54.040n {vdd}  56n {vdd}
+ 56.040n 0  58n 0  58.040n {vdd}  60n {vdd}
+ 60.040n 0  62n 0  62.040n {vdd}  64n {vdd}
+ 64.040n 0  66n 0  66.040n {vdd}  68n {vdd}
+ 68.040n 0  70n 0  70.040n {vdd}  72n {vdd}
+ 72.040n 0  74n 0  74.040n {vdd}  76n {vdd}
+ 76.040n 0  78n 0  78.040n {vdd}  80n {vdd}
+ 80.040n 0)
vrst rst_src 0 pwl(
+ 0 0  2n 0  2.040n {vdd}  6n {vdd}
+ 6.040n 0  42n 0  42.040n {vdd}  46n {vdd}
+ 46.040n 0)
vdec dec_src 0 pwl(
+ 0 0  10.6n 0  10.640n {vdd}  12.45n {vdd}
+ 12.490n 0  18.6n 0  18.640n {vdd}  20.45n {vdd}
+ 20.490n 0  22.6n 0  22.640n {vdd}  24.45n {vdd}
+ 24.490n 0  34.6n 0  34.640n {vdd}  36.45n {vdd}
+ 36.490n 0  54.6n 0  54.640n {vdd}  56.45n {vdd}
+ 56.490n 0  66.6n 0  66.640n {vdd}  68.45n {vdd}
+ 68.490n 0  70.6n 0  70.640n {vdd}  72.45n {vdd}
+ 72.490n 0  78.6n 0  78.640n {vdd}  80.45n {vdd}
+ 80.490n 0)
vdecb decb_src 0 pwl(
+ 0 0  14.6n 0  14.640n {vdd}  16.45n {vdd}
+ 16.490n 0  26.6n 0  26.640n {vdd}  28.45n {vdd}
+ 28.490n 0  30.6n 0  30.640n {vdd}  32.45n {vdd}
+ 32.490n 0  38.6n 0  38.640n {vdd}  40.45n {vdd}
+ 40.490n 0  50.6n 0  50.640n {vdd}  52.45n {vdd}
+ 52.490n 0  58.6n 0  58.640n {vdd}  60.45n {vdd}
+ 60.490n 0  74.6n 0  74.640n {vdd}  76.45n {vdd}
+ 76.490n 0)
vsel7 sel7_src 0 pwl(
+ 0 0  8.3n 0  8.340n {vdd}  12.3n {vdd}
+ 12.340n 0  48.3n 0  48.340n {vdd}  52.3n {vdd}
+ 52.340n 0)
vsel6 sel6_src 0 pwl(
+ 0 0  12.3n 0  12.340n {vdd}  16.3n {vdd}
+ 16.340n 0  52.3n 0  52.340n {vdd}  56.3n {vdd}
+ 56.340n 0)
vsel5 sel5_src 0 pwl(
+ 0 0  16.3n 0  16.340n {vdd}  20.3n {vdd}
+ 20.340n 0  56.3n 0  56.340n {vdd}  60.3n {vdd}
+ 60.340n 0)
vsel4 sel4_src 0 pwl(
+ 0 0  20.3n 0  20.340n {vdd}  24.3n {vdd}
+ 24.340n 0  60.3n 0  60.340n {vdd}  64.3n {vdd}
+ 64.340n 0)
vsel3 sel3_src 0 pwl(
+ 0 0  24.3n 0  24.340n {vdd}  28.3n {vdd}
+ 28.340n 0  64.3n 0  64.340n {vdd}  68.3n {vdd}
+ 68.340n 0)
vsel2 sel2_src 0 pwl(
+ 0 0  28.3n 0  28.340n {vdd}  32.3n {vdd}
+ 32.340n 0  68.3n 0  68.340n {vdd}  72.3n {vdd}
+ 72.340n 0)
vsel1 sel1_src 0 pwl(
+ 0 0  32.3n 0  32.340n {vdd}  36.3n {vdd}
+ 36.340n 0  72.3n 0  72.340n {vdd}  76.3n {vdd}
+ 76.340n 0)
vsel0 sel0_src 0 pwl(
+ 0 0  36.3n 0  36.340n {vdd}  40.3n {vdd}
+ 40.340n 0  76.3n 0  76.340n {vdd}  80.3n {vdd}
+ 80.340n 0)

rstrobe strobe_src strobe 50
rrst rst_src rst 50
rdec dec_src dec 50
rdecb decb_src decb 50
rsel7 sel7_src sel7 50
rsel6 sel6_src sel6 50
rsel5 sel5_src sel5 50
rsel4 sel4_src sel4 50
rsel3 sel3_src sel3 50
rsel2 sel2_src sel2 50
rsel1 sel1_src sel1 50
rsel0 sel0_src sel0 50

xdut dec decb strobe rst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd vss bitcells

* dac driver gates and wires
cq7 q7 0 36f
cq6 q6 0 18f
cq5 q5 0 10f
cq4 q4 0 6f
cq3 q3 0 4f
cq2 q2 0 3f
cq1 q1 0 3f
cq0 q0 0 3f
cqb7 qb7 0 36f
cqb6 qb6 0 18f
cqb5 qb5 0 10f
cqb4 qb4 0 6f
cqb3 qb3 0 4f
cqb2 qb2 0 3f
cqb1 qb1 0 3f
cqb0 qb0 0 3f

.tran 5p 81n
.save v(vdd) v(strobe) v(dec) v(decb) v(sel4) v(sel3) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(qb6) v(qb5)

.control
run
meas tran supply find v(vdd) at=40n
let half = supply/2

* store and next trial after a decision
meas tran keep_to_next_trial trig v(dec) val=$&half rise=1 td=8n targ v(q6) val=$&half rise=1 td=10n
meas tran clear_to_bit_low trig v(decb) val=$&half rise=1 td=8n targ v(q6) val=$&half fall=1 td=14n
meas tran clear_to_bit_high_n trig v(decb) val=$&half rise=1 td=8n targ v(qb6) val=$&half rise=1 td=14n
meas tran clear_to_next_trial trig v(decb) val=$&half rise=1 td=8n targ v(q5) val=$&half rise=1 td=14n

* undecided cycle of conversion 2: q4 stays high, q3 rises at the end of the strobe
meas tran q4_undecided_min min v(q4) from=59.5n to=68n
meas tran q3_early_max max v(q3) from=50n to=63.9n
meas tran strobe_end_to_trial trig v(strobe) val=$&half fall=1 td=63.5n targ v(q3) val=$&half rise=1 td=63n

let code_normal = 0
let code_undecided = 0
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  meas tran level_a find v(q$bit) at=40n
  meas tran level_b find v(q$bit) at=80n
  if level_a > half
    let code_normal = code_normal + weight
  end
  if level_b > half
    let code_undecided = code_undecided + weight
  end
  let weight = weight/2
end
echo "code_normal = $&code_normal"
echo "code_undecided = $&code_undecided"
let store_ps = 1e12*(clear_to_bit_low + clear_to_bit_high_n + abs(clear_to_bit_low - clear_to_bit_high_n))/2
let next_trial_ps = 1e12*keep_to_next_trial
let next_trial_after_clear_ps = 1e12*clear_to_next_trial
let undecided_trial_ps = 1e12*strobe_end_to_trial
echo "store_ps = $&store_ps"
echo "next_trial_ps = $&next_trial_ps"
echo "next_trial_after_clear_ps = $&next_trial_after_clear_ps"
echo "undecided_trial_ps = $&undecided_trial_ps"
echo "undecided_q_min_v = $&q4_undecided_min"
echo "undecided_early_trial_v = $&q3_early_max"
.endc
.end
