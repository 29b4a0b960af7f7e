* Pomtra clock buffers to the slicers and the demux
.subckt clkbuf ckd ckdb cke ckeb ckd_s0 ckd_s1 ckdb_s0 ckdb_s1 cke_s ckeb_s ckd_m ckdb_m cke_m ckeb_m vdd vss

* ckd tree
Nckd_pp ckd_b ckd vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: same fanout as the other trees, so the phases keep their spacing
Nckd_pn ckd_b ckd vss vss nmos_lvt l=21n nfin=8 $ 8 fins: same fanout as the other trees, so the phases keep their spacing
Cckd_b ckd_b vss {0.15f*wire*cfac}
Nckd_s0_p ckd_s0 ckd_b vdd vdd pmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckd_s0_n ckd_s0 ckd_b vss vss nmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckd_s1_p ckd_s1 ckd_b vdd vdd pmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckd_s1_n ckd_s1 ckd_b vss vss nmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckd_m_p ckd_m ckd_b vdd vdd pmos_lvt l=21n nfin=20 $ 20 fins: 8 fF demux pin and route, twice the slicer driver so the skew cancels
Nckd_m_n ckd_m ckd_b vss vss nmos_lvt l=21n nfin=20 $ 20 fins: 8 fF demux pin and route, twice the slicer driver so the skew cancels

* ckdb tree
Nckdb_pp ckdb_b ckdb vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: same fanout as the other trees, so the phases keep their spacing
Nckdb_pn ckdb_b ckdb vss vss nmos_lvt l=21n nfin=8 $ 8 fins: same fanout as the other trees, so the phases keep their spacing
Cckdb_b ckdb_b vss {0.15f*wire*cfac}
Nckdb_s0_p ckdb_s0 ckdb_b vdd vdd pmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckdb_s0_n ckdb_s0 ckdb_b vss vss nmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckdb_s1_p ckdb_s1 ckdb_b vdd vdd pmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckdb_s1_n ckdb_s1 ckdb_b vss vss nmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckdb_m_p ckdb_m ckdb_b vdd vdd pmos_lvt l=21n nfin=20 $ 20 fins: 8 fF demux pin and route, twice the slicer driver so the skew cancels
Nckdb_m_n ckdb_m ckdb_b vss vss nmos_lvt l=21n nfin=20 $ 20 fins: 8 fF demux pin and route, twice the slicer driver so the skew cancels

* cke tree
Ncke_pp cke_b cke vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: same fanout as the other trees, so the phases keep their spacing
Ncke_pn cke_b cke vss vss nmos_lvt l=21n nfin=6 $ 6 fins: same fanout as the other trees, so the phases keep their spacing
Ccke_b cke_b vss {0.15f*wire*cfac}
Ncke_s_p cke_s cke_b vdd vdd pmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Ncke_s_n cke_s cke_b vss vss nmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Ncke_m_p cke_m cke_b vdd vdd pmos_lvt l=21n nfin=20 $ 20 fins: 8 fF demux pin and route, twice the slicer driver so the skew cancels
Ncke_m_n cke_m cke_b vss vss nmos_lvt l=21n nfin=20 $ 20 fins: 8 fF demux pin and route, twice the slicer driver so the skew cancels

* ckeb tree
Nckeb_pp ckeb_b ckeb vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: same fanout as the other trees, so the phases keep their spacing
Nckeb_pn ckeb_b ckeb vss vss nmos_lvt l=21n nfin=6 $ 6 fins: same fanout as the other trees, so the phases keep their spacing
Cckeb_b ckeb_b vss {0.15f*wire*cfac}
Nckeb_s_p ckeb_s ckeb_b vdd vdd pmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckeb_s_n ckeb_s ckeb_b vss vss nmos_lvt l=21n nfin=10 $ 10 fins: 2 fF pin and route, 16 ps rise at tt and 22 ps at ss_cold
Nckeb_m_p ckeb_m ckeb_b vdd vdd pmos_lvt l=21n nfin=20 $ 20 fins: 8 fF demux pin and route, twice the slicer driver so the skew cancels
Nckeb_m_n ckeb_m ckeb_b vss vss nmos_lvt l=21n nfin=20 $ 20 fins: 8 fF demux pin and route, twice the slicer driver so the skew cancels
.ends clkbuf
