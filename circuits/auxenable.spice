* auxenable
.subckt auxenable trk trim4 trim3 trim2 trim1 trim0 enb4 enb3 enb2 enb1 enb0 en4 en3 en2 en1 en0 vdd vss

* One gate per trim bit drives the kick (en) and the gate pull-down (enb) of its aux bootstrap on
* both sides of the channel. The trk pull-up is wide, so every enb is high again when tracking ends.

* aux 4, nand of trk and trim4
xtrkp4 enb4 trk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xtrimp4 enb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrkn4 enb4 trk stack4 vss sg13_lv_nmos w=2u l=0.13u
xtrimn4 stack4 trim4 vss vss sg13_lv_nmos w=2u l=0.13u
xenp4 en4 enb4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xenn4 en4 enb4 vss vss sg13_lv_nmos w=2u l=0.13u

* aux 3, nand of trk and trim3
xtrkp3 enb3 trk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xtrimp3 enb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrkn3 enb3 trk stack3 vss sg13_lv_nmos w=2u l=0.13u
xtrimn3 stack3 trim3 vss vss sg13_lv_nmos w=2u l=0.13u
xenp3 en3 enb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xenn3 en3 enb3 vss vss sg13_lv_nmos w=2u l=0.13u

* aux 2, nand of trk and trim2
xtrkp2 enb2 trk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xtrimp2 enb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrkn2 enb2 trk stack2 vss sg13_lv_nmos w=2u l=0.13u
xtrimn2 stack2 trim2 vss vss sg13_lv_nmos w=2u l=0.13u
xenp2 en2 enb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xenn2 en2 enb2 vss vss sg13_lv_nmos w=2u l=0.13u

* aux 1, nand of trk and trim1
xtrkp1 enb1 trk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xtrimp1 enb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrkn1 enb1 trk stack1 vss sg13_lv_nmos w=2u l=0.13u
xtrimn1 stack1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u
xenp1 en1 enb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xenn1 en1 enb1 vss vss sg13_lv_nmos w=2u l=0.13u

* aux 0, nand of trk and trim0
xtrkp0 enb0 trk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xtrimp0 enb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrkn0 enb0 trk stack0 vss sg13_lv_nmos w=2u l=0.13u
xtrimn0 stack0 trim0 vss vss sg13_lv_nmos w=2u l=0.13u
xenp0 en0 enb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xenn0 en0 enb0 vss vss sg13_lv_nmos w=2u l=0.13u

.ends auxenable
