* Pomtra clock buffers to the slicers and the demux
.subckt clkbuf ckd ckdb cke ckeb ckd_s0 ckd_s1 ckdb_s0 ckdb_s1 cke_s ckeb_s ckd_m ckdb_m cke_m ckeb_m vdd vss

* ckd tree
Nckd_pp ckd_b ckd vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: fans out to 3 drivers
Nckd_pn ckd_b ckd vss vss nmos_lvt l=21n nfin=6 $ 6 fins: fans out to 3 drivers
Cckd_b ckd_b vss {0.15f*wire*cfac}
Nckd_s0_p ckd_s0 ckd_b vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckd_s0_n ckd_s0 ckd_b vss vss nmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckd_s1_p ckd_s1 ckd_b vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckd_s1_n ckd_s1 ckd_b vss vss nmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckd_m_p ckd_m ckd_b vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: demux phase, 12 fF with route
Nckd_m_n ckd_m ckd_b vss vss nmos_lvt l=21n nfin=16 $ 16 fins: demux phase, 12 fF with route

* ckdb tree
Nckdb_pp ckdb_b ckdb vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: fans out to 3 drivers
Nckdb_pn ckdb_b ckdb vss vss nmos_lvt l=21n nfin=6 $ 6 fins: fans out to 3 drivers
Cckdb_b ckdb_b vss {0.15f*wire*cfac}
Nckdb_s0_p ckdb_s0 ckdb_b vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckdb_s0_n ckdb_s0 ckdb_b vss vss nmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckdb_s1_p ckdb_s1 ckdb_b vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckdb_s1_n ckdb_s1 ckdb_b vss vss nmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckdb_m_p ckdb_m ckdb_b vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: demux phase, 12 fF with route
Nckdb_m_n ckdb_m ckdb_b vss vss nmos_lvt l=21n nfin=16 $ 16 fins: demux phase, 12 fF with route

* cke tree
Ncke_pp cke_b cke vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: fans out to 2 drivers
Ncke_pn cke_b cke vss vss nmos_lvt l=21n nfin=4 $ 4 fins: fans out to 2 drivers
Ccke_b cke_b vss {0.15f*wire*cfac}
Ncke_s_p cke_s cke_b vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Ncke_s_n cke_s cke_b vss vss nmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Ncke_m_p cke_m cke_b vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: demux phase, 12 fF with route
Ncke_m_n cke_m cke_b vss vss nmos_lvt l=21n nfin=16 $ 16 fins: demux phase, 12 fF with route

* ckeb tree
Nckeb_pp ckeb_b ckeb vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: fans out to 2 drivers
Nckeb_pn ckeb_b ckeb vss vss nmos_lvt l=21n nfin=4 $ 4 fins: fans out to 2 drivers
Cckeb_b ckeb_b vss {0.15f*wire*cfac}
Nckeb_s_p ckeb_s ckeb_b vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckeb_s_n ckeb_s ckeb_b vss vss nmos_lvt l=21n nfin=8 $ 8 fins: slicer pin, 6 fF with route
Nckeb_m_p ckeb_m ckeb_b vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: demux phase, 12 fF with route
Nckeb_m_n ckeb_m ckeb_b vss vss nmos_lvt l=21n nfin=16 $ 16 fins: demux phase, 12 fF with route
.ends clkbuf
