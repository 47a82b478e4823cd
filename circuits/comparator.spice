* comparator
.subckt comparator inp inn strobe outp outn vdd vss

* strobe inverter
xstrobe_p strobe_b strobe vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xstrobe_n strobe_b strobe vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* tail and input pair
* narrow tail holds the pair near threshold, so its length mismatch and the latch's matter less
xtail tail strobe_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* 4 um2 a side, since larger pairs kick the top plates too hard
xinput_p drain_n inp tail vdd sg13_lv_pmos w=20u l=0.2u ng=4
xinput_n drain_p inn tail vdd sg13_lv_pmos w=20u l=0.2u ng=4

* kickback cancel, their channel charge leaves as strobe_b falls while the tail rises
xcancel_p strobe_b inp strobe_b vdd sg13_lv_pmos w=8u l=0.2u ng=2
xcancel_n strobe_b inn strobe_b vdd sg13_lv_pmos w=8u l=0.2u ng=2

* latch
xlatch_pn latch_n latch_p drain_n vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlatch_pp latch_p latch_n drain_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
* long nmos lets the latch nodes rise further before the nmos pair takes over
xlatch_nn latch_n latch_p vss vss sg13_lv_nmos w=1.2u l=0.25u ng=1
xlatch_np latch_p latch_n vss vss sg13_lv_nmos w=1.2u l=0.25u ng=1

* reset
xreset_on latch_n strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xreset_op latch_p strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xreset_dn drain_n strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xreset_dp drain_p strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* output buffers
xbuf1_pp mid_p latch_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuf1_pn mid_p latch_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf2_pp outp mid_p vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xbuf2_pn outp mid_p vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbuf1_np mid_n latch_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuf1_nn mid_n latch_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf2_np outn mid_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xbuf2_nn outn mid_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends comparator
