* cdac
.subckt cdac top b8 b7 b6 b5 b4 b3 b2 b1 b0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 en vref vdd vss

* capacitors, 1.14 um strips sized for weight x unit with the perimeter term
xcap8 top b8 cap_cmim w=1.14u l=1.14u
xcap7 top b7 cap_cmim w=1.14u l=152.39u
xcap6 top b6 cap_cmim w=1.14u l=76.17u
xcap5 top b5 cap_cmim w=1.14u l=38.06u
xcap4 top b4 cap_cmim w=1.14u l=19.005u
xcap3 top b3 cap_cmim w=1.14u l=9.475u
xcap2 top b2 cap_cmim w=1.14u l=4.715u
xcap1 top b1 cap_cmim w=1.14u l=2.33u
xcap0 top b0 cap_cmim w=1.14u l=1.14u

* wire loads
xwire_top top vss cparasitic c=25f
xwire8 b8 vss cparasitic c=1.5f
xwire7 b7 vss cparasitic c=4f
xwire6 b6 vss cparasitic c=3f
xwire5 b5 vss cparasitic c=2f
xwire4 b4 vss cparasitic c=1.5f
xwire3 b3 vss cparasitic c=1.5f
xwire2 b2 vss cparasitic c=1.5f
xwire1 b1 vss cparasitic c=1.5f
xwire0 b0 vss cparasitic c=1.5f

* route from the sampling core's ports
xroute8 b8 vss cparasitic c=4f
xroute7 b7 vss cparasitic c=8f
xroute6 b6 vss cparasitic c=8f
xroute5 b5 vss cparasitic c=4f
xroute4 b4 vss cparasitic c=4f
xroute3 b3 vss cparasitic c=4f
xroute2 b2 vss cparasitic c=4f
xroute1 b1 vss cparasitic c=4f
xroute0 b0 vss cparasitic c=4f

* enable inverter
* 2x for the larger driver gates
xen_p en_b en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xen_n en_b en vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* drivers
* pmos bulks sit on vref to avoid body effect, since vref - vth leaves little overdrive at ss.
* from bit 7 to bit 3 each nmos matches its pmos in on-resistance, so comparator kickback
* moves both top plates alike.
* dummy and lsb pmos sized for their wire and switch load, which outweighs their capacitors
xdrv8_pd up8 dn8 vref vref sg13_lv_pmos w=0.8u ng=1 l=0.13u
xdrv8_pe b8 en_b up8 vref sg13_lv_pmos w=0.8u ng=1 l=0.13u
xdrv8_ne b8 en down8 vss sg13_lv_nmos w=0.15u ng=1 l=0.13u
xdrv8_nd down8 dn8 vss vss sg13_lv_nmos w=0.15u ng=1 l=0.13u

* The plate-side devices (pe, ne) set the plate's load while it tracks and keep their sizes. The
* rail-side devices (pd, nd) of bits 7 to 3, whose drains see only the stack's
* inner node, are twice as wide, since at ss_cold en rises about 1.0 ns after the clock edge and
* every plate must settle in the 1.3 ns left before the first strobe; this cut the residue there
* from 0.56 to 0.15 LSB on a 16-word static record (doc/failures.rst).
xdrv7_pd up7 dn7 vref vref sg13_lv_pmos w=48u ng=12 l=0.13u
xdrv7_pe b7 en_b up7 vref sg13_lv_pmos w=24u ng=6 l=0.13u
xdrv7_ne b7 en down7 vss sg13_lv_nmos w=4u ng=1 l=0.13u
xdrv7_nd down7 dn7 vss vss sg13_lv_nmos w=8u ng=2 l=0.13u

xdrv6_pd up6 dn6 vref vref sg13_lv_pmos w=24u ng=6 l=0.13u
xdrv6_pe b6 en_b up6 vref sg13_lv_pmos w=12u ng=3 l=0.13u
xdrv6_ne b6 en down6 vss sg13_lv_nmos w=2u ng=1 l=0.13u
xdrv6_nd down6 dn6 vss vss sg13_lv_nmos w=4u ng=1 l=0.13u

xdrv5_pd up5 dn5 vref vref sg13_lv_pmos w=12u ng=3 l=0.13u
xdrv5_pe b5 en_b up5 vref sg13_lv_pmos w=6u ng=2 l=0.13u
xdrv5_ne b5 en down5 vss sg13_lv_nmos w=1u ng=1 l=0.13u
xdrv5_nd down5 dn5 vss vss sg13_lv_nmos w=2u ng=1 l=0.13u

xdrv4_pd up4 dn4 vref vref sg13_lv_pmos w=6u ng=2 l=0.13u
xdrv4_pe b4 en_b up4 vref sg13_lv_pmos w=3u ng=1 l=0.13u
xdrv4_ne b4 en down4 vss sg13_lv_nmos w=0.5u ng=1 l=0.13u
xdrv4_nd down4 dn4 vss vss sg13_lv_nmos w=1u ng=1 l=0.13u

xdrv3_pd up3 dn3 vref vref sg13_lv_pmos w=3u ng=1 l=0.13u
xdrv3_pe b3 en_b up3 vref sg13_lv_pmos w=1.5u ng=1 l=0.13u
xdrv3_ne b3 en down3 vss sg13_lv_nmos w=0.27u ng=1 l=0.13u
xdrv3_nd down3 dn3 vss vss sg13_lv_nmos w=0.54u ng=1 l=0.13u

xdrv2_pd up2 dn2 vref vref sg13_lv_pmos w=1.2u ng=1 l=0.13u
xdrv2_pe b2 en_b up2 vref sg13_lv_pmos w=1.2u ng=1 l=0.13u
xdrv2_ne b2 en down2 vss sg13_lv_nmos w=0.2u ng=1 l=0.13u
xdrv2_nd down2 dn2 vss vss sg13_lv_nmos w=0.2u ng=1 l=0.13u

xdrv1_pd up1 dn1 vref vref sg13_lv_pmos w=1u ng=1 l=0.13u
xdrv1_pe b1 en_b up1 vref sg13_lv_pmos w=1u ng=1 l=0.13u
xdrv1_ne b1 en down1 vss sg13_lv_nmos w=0.15u ng=1 l=0.13u
xdrv1_nd down1 dn1 vss vss sg13_lv_nmos w=0.15u ng=1 l=0.13u

xdrv0_pd up0 dn0 vref vref sg13_lv_pmos w=0.8u ng=1 l=0.13u
xdrv0_pe b0 en_b up0 vref sg13_lv_pmos w=0.8u ng=1 l=0.13u
xdrv0_ne b0 en down0 vss sg13_lv_nmos w=0.15u ng=1 l=0.13u
xdrv0_nd down0 dn0 vss vss sg13_lv_nmos w=0.15u ng=1 l=0.13u
.ends cdac
