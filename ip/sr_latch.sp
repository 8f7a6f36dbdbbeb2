* NOR set-reset latch
.subckt sr_latch s r q qb vdda vss

* q = nor(r, qb)
XM1 q r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3 q1 r vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
XM4 q qb q1 vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* qb = nor(s, q)
XM5 qb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM6 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM7 qb1 s vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
XM8 qb q qb1 vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends sr_latch
