* phasegen
.subckt phasegen clk win_a1 win_a0 win_b1 win_b0 smp_a trk_a en_a strobe_a smp_b trk_b en_b strobe_b clk_logic vdd vss

* clock input buffer
XMi1 clkb0 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMi2 clkb0 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* clkp and clkn each clock all four registers
XMi3 clkp clkb0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMi4 clkp clkb0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMi5 clkn clkp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMi6 clkn clkp vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMi7 clk_logic clkn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMi8 clk_logic clkn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* channel A track window register
* Clocked-inverter registers store on their internal nodes for half a clock
* period, so they rely on the free-running bench clock.
XMta1 ma_p win_a0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMta2 ma clkp ma_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMta3 ma clkn ma_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMta4 ma_n win_a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* sampling path from here to smp_a
* Length mismatch of one device does not shrink with its width, so each device
* of the falling sampling edge is four unit instances.
XMta5 qta_p ma vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMta6 qta clkn qta_p vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMta7a qta clkp qta_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMta7b qta clkp qta_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMta7c qta clkp qta_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMta7d qta clkp qta_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMta8a qta_n ma vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMta8b qta_n ma vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMta8c qta_n ma vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMta8d qta_n ma vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* channel A convert window register
XMca1 mca_p win_a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMca2 mca clkp mca_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMca3 mca clkn mca_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMca4 mca_n win_a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMca5 qca_p mca vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMca6 qca clkn qca_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMca7 qca clkp qca_n vss sg13_lv_nmos w=1u l=0.13u ng=1
XMca8 qca_n mca vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* channel A non-overlap delays
* da2 lags the track register by about 150 ps and da3 by another 150 ps
XMda1 da1 qta vdd vdd sg13_lv_pmos w=1.5u l=0.15u ng=1
XMda2 da1 qta vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1
XMda3 da2 da1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMda4 da2 da1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMda5 da3 da2 vdd vdd sg13_lv_pmos w=1u l=1.1u ng=1
XMda6 da3 da2 vss vss sg13_lv_nmos w=0.5u l=0.55u ng=1

* channel A smp
* smp falls straight from the register and rises with da2, after en is off
XMsa1a smpa_b qta vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsa1b smpa_b qta vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsa1c smpa_b qta vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsa1d smpa_b qta vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsa2 smpa_b da2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMsa3a smpa_b qta sa_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsa3b smpa_b qta sa_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsa3c smpa_b qta sa_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsa3d smpa_b qta sa_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsa4 sa_n da2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMsa5 smp_a smpa_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMsa6a smp_a smpa_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsa6b smp_a smpa_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsa6c smp_a smpa_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsa6d smp_a smpa_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* channel A trk
XMka1 trka_b da2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMka2 trka_b da2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* trk drives two bootswitches and their auxenable, with about 80 fF of extracted wire
XMka3 trk_a trka_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMka4 trk_a trka_b vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* channel A en, raised by da3 and dropped straight by the convert register
XMea1 ena_b qca vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMea2 ena_b da3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMea3 ena_b qca ea_n vss sg13_lv_nmos w=1u l=0.13u ng=1
XMea4 ea_n da3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMea5 en_a ena_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMea6 en_a ena_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* channel A strobe, convert window and clock low
XMba1 stba_b qca vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMba2 stba_b clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMba3 stba_b qca ba_n vss sg13_lv_nmos w=1u l=0.13u ng=1
XMba4 ba_n clkn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMba5 strobe_a stba_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMba6 strobe_a stba_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* channel B track window register
XMtb1 mb_p win_b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMtb2 mb clkp mb_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMtb3 mb clkn mb_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMtb4 mb_n win_b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* sampling path from here to smp_b, unit instances as in channel A
XMtb5 qtb_p mb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMtb6 qtb clkn qtb_p vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMtb7a qtb clkp qtb_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMtb7b qtb clkp qtb_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMtb7c qtb clkp qtb_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMtb7d qtb clkp qtb_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMtb8a qtb_n mb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMtb8b qtb_n mb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMtb8c qtb_n mb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMtb8d qtb_n mb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* channel B convert window register
XMcb1 mcb_p win_b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcb2 mcb clkp mcb_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcb3 mcb clkn mcb_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcb4 mcb_n win_b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcb5 qcb_p mcb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcb6 qcb clkn qcb_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcb7 qcb clkp qcb_n vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcb8 qcb_n mcb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* channel B non-overlap delays
* db2 lags the track register by about 150 ps and db3 by another 150 ps
XMdb1 db1 qtb vdd vdd sg13_lv_pmos w=1.5u l=0.15u ng=1
XMdb2 db1 qtb vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1
XMdb3 db2 db1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMdb4 db2 db1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdb5 db3 db2 vdd vdd sg13_lv_pmos w=1u l=1.1u ng=1
XMdb6 db3 db2 vss vss sg13_lv_nmos w=0.5u l=0.55u ng=1

* channel B smp
* smp falls straight from the register and rises with db2, after en is off
XMsb1a smpb_b qtb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsb1b smpb_b qtb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsb1c smpb_b qtb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsb1d smpb_b qtb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsb2 smpb_b db2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMsb3a smpb_b qtb sb_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsb3b smpb_b qtb sb_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsb3c smpb_b qtb sb_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsb3d smpb_b qtb sb_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsb4 sb_n db2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMsb5 smp_b smpb_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMsb6a smp_b smpb_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsb6b smp_b smpb_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsb6c smp_b smpb_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsb6d smp_b smpb_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* channel B trk
XMkb1 trkb_b db2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMkb2 trkb_b db2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* trk drives two bootswitches and their auxenable, with about 80 fF of extracted wire
XMkb3 trk_b trkb_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMkb4 trk_b trkb_b vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* channel B en, raised by db3 and dropped straight by the convert register
XMeb1 enb_b qcb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMeb2 enb_b db3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMeb3 enb_b qcb eb_n vss sg13_lv_nmos w=1u l=0.13u ng=1
XMeb4 eb_n db3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMeb5 en_b enb_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMeb6 en_b enb_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* channel B strobe, convert window and clock low
XMbb1 stbb_b qcb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbb2 stbb_b clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbb3 stbb_b qcb bb_n vss sg13_lv_nmos w=1u l=0.13u ng=1
XMbb4 bb_n clkn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMbb5 strobe_b stbb_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMbb6 strobe_b stbb_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends phasegen
