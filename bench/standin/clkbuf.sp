* Behavioural clock buffers: ideal copies with a 5 ps RC
.subckt clkbuf ckd ckdb cke ckeb ckd_s0 ckd_s1 ckdb_s0 ckdb_s1 cke_s ckeb_s ckd_m ckdb_m cke_m ckeb_m vdd vss
Bd d vss V = v(ckd)
Bdb db vss V = v(ckdb)
Be e vss V = v(cke)
Beb eb vss V = v(ckeb)
Rd d dd 5k
Rdb db ddb 5k
Re e de 5k
Reb eb deb 5k
Cd dd vss 1f
Cdb ddb vss 1f
Ce de vss 1f
Ceb deb vss 1f
Bs0 ckd_s0 vss V = v(dd)
Bs1 ckd_s1 vss V = v(dd)
Bs2 ckdb_s0 vss V = v(ddb)
Bs3 ckdb_s1 vss V = v(ddb)
Bs4 cke_s vss V = v(de)
Bs5 ckeb_s vss V = v(deb)
Bm0 ckd_m vss V = v(dd)
Bm1 ckdb_m vss V = v(ddb)
Bm2 cke_m vss V = v(de)
Bm3 ckeb_m vss V = v(deb)
.ends clkbuf
