* core
.subckt core vin top vdd vss
xcell vin top vdd vss cell
.ends core

* cell
.subckt cell a b vdd vss
xn a g b vss sg13_lv_nmos w=1u l=0.13u
xc g a cap_cmim w=2u l=2u
.ends cell
