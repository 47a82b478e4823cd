phasegen edge timing and power
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/circuits/phasegen.spice
.option method=gear reltol=1e-4
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* bench clock, rising edges at 1 ns + k 4 ns
vclk clk_src 0 pulse(0 {vdd} 0.985n 30p 30p 1.97n 4n)
rclk clk_src clk 50

* windows as the logic drives them, 350 ps after the falling edges
vwa0 win_a0 0 pulse(0 {vdd} 31.31n 80p 80p 7.92n 40n)
vwa1 win_a1 0 pulse({vdd} 0 31.31n 80p 80p 7.92n 40n)
vwb0 win_b0 0 pulse(0 {vdd} 11.31n 80p 80p 7.92n 40n)
vwb1 win_b1 0 pulse({vdd} 0 11.31n 80p 80p 7.92n 40n)

xdut clk win_a1 win_a0 win_b1 win_b0 smp_a trk_a en_a strobe_a smp_b trk_b en_b strobe_b clk_logic vdd vss phasegen

* loads
csa smp_a 0 20f
cta trk_a 0 60f
cea en_a 0 30f
cba strobe_a 0 20f
csb smp_b 0 20f
ctb trk_b 0 60f
ceb en_b 0 30f
cbb strobe_b 0 20f
ccl clk_logic 0 5f

.control
set num_threads=1
save vdd clk smp_a trk_a en_a strobe_a smp_b trk_b en_b strobe_b clk_logic vdd#branch
* a 2 ps first step stalls on the first clock edge, 10 ps runs through
tran 10p 90n
let half = v(vdd)[0] / 2
* channel A: R_8 at 33 ns, R_0 at 41 ns, F_0 at 43 ns
meas tran ra8 when v(clk)=half rise=9
meas tran ra0 when v(clk)=half rise=11
meas tran fa0 when v(clk)=half fall=11
meas tran ra1 when v(clk)=half rise=12
meas tran smpa_f when v(smp_a)=half fall=1 from=40n
meas tran trka_f when v(trk_a)=half fall=1 from=40n
meas tran ena_r when v(en_a)=half rise=1 from=40n
meas tran ena_f when v(en_a)=half fall=1 from=32n
meas tran trka_r when v(trk_a)=half rise=1 from=32n
meas tran smpa_r when v(smp_a)=half rise=1 from=32n
meas tran stra_r when v(strobe_a)=half rise=1 from=42n
meas tran stra_f when v(strobe_a)=half fall=1 from=44n
meas tran strobe_idle max v(strobe_a) from=34n to=41n
* channel B: R_8 at 53 ns, R_0 at 61 ns
meas tran rb8 when v(clk)=half rise=14
meas tran rb0 when v(clk)=half rise=16
meas tran smpb_f when v(smp_b)=half fall=1 from=60n
meas tran trkb_f when v(trk_b)=half fall=1 from=60n
meas tran enb_r when v(en_b)=half rise=1 from=60n
meas tran enb_f when v(en_b)=half fall=1 from=52n
meas tran trkb_r when v(trk_b)=half rise=1 from=52n
meas tran smpb_r when v(smp_b)=half rise=1 from=52n
meas tran clkl_r when v(clk_logic)=half rise=1 from=40n
meas tran idd avg vdd#branch from=41n to=81n

let smp_fall_a_ps = (smpa_f - ra0) * 1e12
let trk_after_smp_a_ps = (trka_f - smpa_f) * 1e12
let en_after_trk_a_ps = (ena_r - trka_f) * 1e12
let en_fall_a_ps = (ena_f - ra8) * 1e12
let trk_after_en_a_ps = (trka_r - ena_f) * 1e12
let smp_after_en_a_ps = (smpa_r - ena_f) * 1e12
let strobe_rise_a_ps = (stra_r - fa0) * 1e12
let strobe_fall_a_ps = (stra_f - ra1) * 1e12
let smp_fall_b_ps = (smpb_f - rb0) * 1e12
let trk_after_smp_b_ps = (trkb_f - smpb_f) * 1e12
let en_after_trk_b_ps = (enb_r - trkb_f) * 1e12
let en_fall_b_ps = (enb_f - rb8) * 1e12
let trk_after_en_b_ps = (trkb_r - enb_f) * 1e12
let smp_after_en_b_ps = (smpb_r - enb_f) * 1e12
let sample_spacing_ns = (smpb_f - smpa_f) * 1e9
let clk_logic_ps = (clkl_r - ra0) * 1e12
let power_uw = -idd * v(vdd)[0] * 1e6
print smp_fall_a_ps trk_after_smp_a_ps en_after_trk_a_ps en_fall_a_ps trk_after_en_a_ps smp_after_en_a_ps strobe_rise_a_ps strobe_fall_a_ps
print smp_fall_b_ps trk_after_smp_b_ps en_after_trk_b_ps en_fall_b_ps trk_after_en_b_ps smp_after_en_b_ps sample_spacing_ns clk_logic_ps power_uw
let strobe_idle_v = strobe_idle
let sample_skew_ps = ((smpb_f - rb0) - (smpa_f - ra0)) * 1e12
print strobe_idle_v sample_skew_ps
.endc
.end
