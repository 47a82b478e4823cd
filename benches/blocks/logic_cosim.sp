logic co-simulation: phasegen and sar_ctrl through d_cosim
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/build/logic/bridges_tt.inc
.include $ROOT/circuits/phasegen.spice
.include $ROOT/circuits/sar_ctrl_cosim.spice
.option method=gear reltol=1e-4
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* bench clock, rising edges at 1 ns + k 4 ns
vclk clk_src 0 pulse(0 {vdd} 0.985n 30p 30p 1.97n 4n)
rclk clk_src clk 50

* reset released between clock edges
vrst rst_src 0 pwl(0 0 6.485n 0 6.515n {vdd})
rrst rst_src rst_n 50

* trim codes a 10101, b 01011
rta4 trim_a4 vdd 10k
rta3 trim_a3 vss 10k
rta2 trim_a2 vdd 10k
rta1 trim_a1 vss 10k
rta0 trim_a0 vdd 10k
rtb4 trim_b4 vss 10k
rtb3 trim_b3 vdd 10k
rtb2 trim_b2 vss 10k
rtb1 trim_b1 vdd 10k
rtb0 trim_b0 vdd 10k

* bit cells replaced by a 10100101 and b 00111100
rba7 bits_a7 vdd 10k
rba6 bits_a6 vss 10k
rba5 bits_a5 vdd 10k
rba4 bits_a4 vss 10k
rba3 bits_a3 vss 10k
rba2 bits_a2 vdd 10k
rba1 bits_a1 vss 10k
rba0 bits_a0 vdd 10k
rbb7 bits_b7 vss 10k
rbb6 bits_b6 vss 10k
rbb5 bits_b5 vdd 10k
rbb4 bits_b4 vdd 10k
rbb3 bits_b3 vdd 10k
rbb2 bits_b2 vdd 10k
rbb1 bits_b1 vss 10k
rbb0 bits_b0 vss 10k

xphase clk win_a1 win_a0 win_b1 win_b0 smp_a trk_a en_a strobe_a smp_b trk_b en_b strobe_b clk_logic vdd vss
+ phasegen
xlogic clk_logic rst_n trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ bits_a7 bits_a6 bits_a5 bits_a4 bits_a3 bits_a2 bits_a1 bits_a0 bits_b7 bits_b6 bits_b5 bits_b4 bits_b3 bits_b2 bits_b1 bits_b0
+ win_a1 win_a0 win_b1 win_b0 sel_a7 sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0 sel_b7 sel_b6 sel_b5 sel_b4 sel_b3 sel_b2 sel_b1 sel_b0
+ rst_a rst_b aux_a4 aux_a3 aux_a2 aux_a1 aux_a0 aux_b4 aux_b3 aux_b2 aux_b1 aux_b0 data7 data6 data5 data4 data3 data2 data1 data0 valid channel
+ vdd vss sar_ctrl_cosim

* loads
csa smp_a 0 20f
cta trk_a 0 60f
cea en_a 0 30f
cba strobe_a 0 20f
csb smp_b 0 20f
ctb trk_b 0 60f
ceb en_b 0 30f
cbb strobe_b 0 20f

.control
set num_threads=1
save vdd clk smp_a trk_a en_a strobe_a smp_b sel_a7 sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0 sel_b7
+ data7 data6 data5 data4 data3 data2 data1 data0 valid channel aux_a4 aux_a3 aux_a2 aux_a1 aux_a0
tran 10p 120n
let half = v(vdd)[0] / 2

* channel A converts from R_0 at 21 ns, first word at 53 ns
meas tran r8 when v(clk)=half rise=4
meas tran r0 when v(clk)=half rise=6
meas tran f0 when v(clk)=half fall=6
meas tran r1 when v(clk)=half rise=7
meas tran smp_fall when v(smp_a)=half fall=1
meas tran trk_fall when v(trk_a)=half fall=1
meas tran en_rise when v(en_a)=half rise=1 from=r0
meas tran strobe_rise when v(strobe_a)=half rise=1
meas tran strobe_fall when v(strobe_a)=half fall=1
meas tran en_fall when v(en_a)=half fall=1 from=50n
meas tran r8_second when v(clk)=half rise=14
meas tran smp_rise when v(smp_a)=half rise=1 from=50n
meas tran trk_rise when v(trk_a)=half rise=1 from=50n
meas tran smp_b_fall when v(smp_b)=half fall=1
meas tran smp_a_second when v(smp_a)=half fall=2

let smp_a_fall_ps = (smp_fall - r0) * 1e12
let trk_a_fall_ps = (trk_fall - r0) * 1e12
let en_a_rise_ps = (en_rise - r0) * 1e12
let strobe_a_rise_ps = (strobe_rise - f0) * 1e12
let strobe_a_fall_ps = (strobe_fall - r1) * 1e12
let en_a_fall_ps = (en_fall - r8_second) * 1e12
let trk_a_rise_ps = (trk_rise - r8_second) * 1e12
let smp_a_rise_ps = (smp_rise - r8_second) * 1e12
let first_sample_ns = smp_fall * 1e9
let sample_b_after_a_ns = (smp_b_fall - smp_fall) * 1e9
let sample_a_after_b_ns = (smp_a_second - smp_b_fall) * 1e9
print smp_a_fall_ps trk_a_fall_ps en_a_rise_ps strobe_a_rise_ps strobe_a_fall_ps
print en_a_fall_ps trk_a_rise_ps smp_a_rise_ps
print first_sample_ns sample_b_after_a_ns sample_a_after_b_ns

* pointer of A: cycle in which each sel_a bit rises
meas tran s7 when v(sel_a7)=half rise=1
meas tran s6 when v(sel_a6)=half rise=1
meas tran s5 when v(sel_a5)=half rise=1
meas tran s4 when v(sel_a4)=half rise=1
meas tran s3 when v(sel_a3)=half rise=1
meas tran s2 when v(sel_a2)=half rise=1
meas tran s1 when v(sel_a1)=half rise=1
meas tran s0 when v(sel_a0)=half rise=1
meas tran sb7 when v(sel_b7)=half rise=1
let sel_a7_cycle = floor((s7 - r0) / 4n)
let sel_a6_cycle = floor((s6 - r0) / 4n)
let sel_a5_cycle = floor((s5 - r0) / 4n)
let sel_a4_cycle = floor((s4 - r0) / 4n)
let sel_a3_cycle = floor((s3 - r0) / 4n)
let sel_a2_cycle = floor((s2 - r0) / 4n)
let sel_a1_cycle = floor((s1 - r0) / 4n)
let sel_a0_cycle = floor((s0 - r0) / 4n)
let sel_b7_after_a_ns = (sb7 - s7) * 1e9
let sel_delay_ps = (s7 - r0) * 1e12
print sel_a7_cycle sel_a6_cycle sel_a5_cycle sel_a4_cycle sel_a3_cycle sel_a2_cycle sel_a1_cycle sel_a0_cycle
print sel_b7_after_a_ns sel_delay_ps

* words at the middle of each valid pulse
meas tran v1 when v(valid)=half rise=1
meas tran v2 when v(valid)=half rise=2
meas tran v3 when v(valid)=half rise=3
let word_mid = 2n
foreach n 1 2 3
  let at = v$n + word_mid
  let word = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(data$bit) at=$&at
    let word = word + weight * (level gt half)
    let weight = weight / 2
  end
  meas tran level find v(channel) at=$&at
  let channel_$n = level gt half
  let word_$n = word
  let valid_ns_$n = v$n * 1e9
end
print word_1 channel_1 valid_ns_1 word_2 channel_2 valid_ns_2 word_3 channel_3 valid_ns_3

* trim code of A after its first cycle 1
let aux_a_code = 0
let weight = 16
foreach bit 4 3 2 1 0
  meas tran level find v(aux_a$bit) at=110n
  let aux_a_code = aux_a_code + weight * (level gt half)
  let weight = weight / 2
end
print aux_a_code
.endc
.end
