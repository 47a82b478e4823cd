cdac settling from tracking and of the msb-to-next swap, one side

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/cdac.spice

.param vdd=1.2
.param vref=0.8
.param vcm=0.6
.param vin=0.2
.option method=gear reltol=1e-4

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vground vss 0 0
vreference vref_src 0 {vref}
rreference vref_src vref 5
cdecouple vref 0 20p
vcommon vcm_src 0 {vcm}
rcommon vcm_src vcm 5
vinput in_src 0 {vin}
rinput in_src in 50

* tracking: top plate at vcm, bottom plates at the input, until 2 ns
vtrack track_src 0 pwl(0 {vdd} 1.85n {vdd} 1.89n 0)
rtrack track_src track 50
vtrack_b track_b_src 0 pwl(0 0 1.85n 0 1.89n {vdd})
rtrack_b track_b_src track_b 50
xhold_n top track vcm vss sg13_lv_nmos w=4u l=0.13u ng=1
xhold_p top track_b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=1
xin8_n b8 track in vss sg13_lv_nmos w=1u l=0.13u ng=1
xin8_p b8 track_b in vdd sg13_lv_pmos w=2u l=0.13u ng=1
xin7_n b7 track in vss sg13_lv_nmos w=1u l=0.13u ng=1
xin7_p b7 track_b in vdd sg13_lv_pmos w=2u l=0.13u ng=1
xin6_n b6 track in vss sg13_lv_nmos w=1u l=0.13u ng=1
xin6_p b6 track_b in vdd sg13_lv_pmos w=2u l=0.13u ng=1
xin5_n b5 track in vss sg13_lv_nmos w=1u l=0.13u ng=1
xin5_p b5 track_b in vdd sg13_lv_pmos w=2u l=0.13u ng=1
xin4_n b4 track in vss sg13_lv_nmos w=1u l=0.13u ng=1
xin4_p b4 track_b in vdd sg13_lv_pmos w=2u l=0.13u ng=1
xin3_n b3 track in vss sg13_lv_nmos w=1u l=0.13u ng=1
xin3_p b3 track_b in vdd sg13_lv_pmos w=2u l=0.13u ng=1
xin2_n b2 track in vss sg13_lv_nmos w=1u l=0.13u ng=1
xin2_p b2 track_b in vdd sg13_lv_pmos w=2u l=0.13u ng=1
xin1_n b1 track in vss sg13_lv_nmos w=1u l=0.13u ng=1
xin1_p b1 track_b in vdd sg13_lv_pmos w=2u l=0.13u ng=1
xin0_n b0 track in vss sg13_lv_nmos w=1u l=0.13u ng=1
xin0_p b0 track_b in vdd sg13_lv_pmos w=2u l=0.13u ng=1

* drivers on at 2 ns with the msb trial set, msb cleared and bit 6 set at 5.7 ns
ven en_src 0 pwl(0 0 2n 0 2.04n {vdd})
ren en_src en 50
vmsb dn7_src 0 pwl(0 0 5.7n 0 5.74n {vdd})
rmsb dn7_src dn7 50
vnext dn6_src 0 pwl(0 {vdd} 5.7n {vdd} 5.74n 0)
rnext dn6_src dn6 50

xdut top b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd dn7 dn6 vdd vdd vdd vdd vdd vdd en vref vdd vss cdac

.tran 2p 16n
.save v(top) v(vref) v(b7) v(b6)

* residue 1.7 ns after the drivers turn on (first strobe) and 3.5 ns after the swap,
* against the value long after
.control
run
meas tran top_track find v(top) at=1.8n
meas tran top_first find v(top) at=3.7n
meas tran top_first_final find v(top) at=5.69n
meas tran top_swap find v(top) at=9.2n
meas tran top_swap_final find v(top) at=16n
meas tran vref_dip min v(vref) from=2n to=16n
let gain = (top_swap_final - top_first_final)/(-0.8*64/256)
let lsb_side = gain*0.00625/2
let residue_first_lsb = abs(top_first - top_first_final)/lsb_side
let residue_swap_lsb = abs(top_swap - top_swap_final)/lsb_side
let vref_dip_mv = 1000*(0.8 - vref_dip)
echo "top_gain = $&gain"
echo "residue_first_lsb = $&residue_first_lsb"
echo "residue_swap_lsb = $&residue_swap_lsb"
echo "vref_dip_mv = $&vref_dip_mv"
.endc
.end
