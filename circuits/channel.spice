* channel
.subckt channel topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ strobe rst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 en vref q7 q6 q5 q4 q3 q2 q1 q0 cmp vdd vss

* p side takes qb, n side takes q, dummies tied
xdac_p topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vdd qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 en vref vdd vss cdac
xdac_n topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss q7 q6 q5 q4 q3 q2 q1 q0 en vref vdd vss cdac

xcells dec decb strobe rst sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd vss bitcells

xcompare topn topp strobe dec decb vdd vss comparator
xhold dec decb cmp cmp_b vdd vss srlatch

* wire loads
xwire_dec dec vss cparasitic c=5f
xwire_decb decb vss cparasitic c=5f
xwire_cmp cmp vss cparasitic c=3f
xwire_q7 q7 vss cparasitic c=4f
xwire_q6 q6 vss cparasitic c=4f
xwire_q5 q5 vss cparasitic c=4f
xwire_q4 q4 vss cparasitic c=4f
xwire_q3 q3 vss cparasitic c=4f
xwire_q2 q2 vss cparasitic c=4f
xwire_q1 q1 vss cparasitic c=4f
xwire_q0 q0 vss cparasitic c=4f
xwire_qb7 qb7 vss cparasitic c=3f
xwire_qb6 qb6 vss cparasitic c=3f
xwire_qb5 qb5 vss cparasitic c=3f
xwire_qb4 qb4 vss cparasitic c=3f
xwire_qb3 qb3 vss cparasitic c=3f
xwire_qb2 qb2 vss cparasitic c=3f
xwire_qb1 qb1 vss cparasitic c=3f
xwire_qb0 qb0 vss cparasitic c=3f
.ends channel
