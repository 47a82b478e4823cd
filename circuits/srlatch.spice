* srlatch
.subckt srlatch s r q qb vdd vss
xq_pr q_mid r vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xq_pb q qb q_mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xq_nr q r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq_nb q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xqb_ps qb_mid s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xqb_pq qb q qb_mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xqb_ns qb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xqb_nq qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends srlatch
