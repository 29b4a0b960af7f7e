* Pomtra lane, top level
.subckt lane pad
+ wck0 wck90 wck180 wck270
+ iref
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ rstn park zero
+ vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ scale3 scale2 scale1 scale0
+ trim0_6 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_6 trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_6 trim4_5 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_6 trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ ck2 vdd vddq vss

* front end
Xpad pad vddq vss pad
Xbias iref vbn vdd vss bias
Xctle pad vref park outp outn vbn vdd vss ctle
Xref vddq vref vthp vthn vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 scale3 scale2 scale1 scale0 zero vbn vdd vss references

* slicers: even upper, even lower, odd upper, odd lower, even edge, odd edge
Xslicer0 outp outn vthp vthn ckd_s0 d0 db0 trim0_6 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 vdd vss slicer
Xslicer1 outp outn vthn vthp ckd_s1 d1 db1 trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 vdd vss slicer
Xslicer2 outp outn vthp vthn ckdb_s0 d2 db2 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 vdd vss slicer
Xslicer3 outp outn vthn vthp ckdb_s1 d3 db3 trim3_6 trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 vdd vss slicer
Xslicer4 outp outn vthp vthp cke_s d4 db4 trim4_6 trim4_5 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 vdd vss slicer
Xslicer5 outp outn vthp vthp ckeb_s d5 db5 trim5_6 trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 vdd vss slicer

* clock path
Xwck wck0 wck90 wck180 wck270 ck0 ck90 ck180 ck270 vdd vss wck_rx
Xpi ck0 ck90 ck180 ck270
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ ckd ckdb cke ckeb vdd vss pi
Xclkbuf ckd ckdb cke ckeb ckd_s0 ckd_s1 ckdb_s0 ckdb_s1 cke_s ckeb_s
+ ckd_m ckdb_m cke_m ckeb_m vdd vss clkbuf

* demultiplexer
Xdemux d5 d4 d3 d2 d1 d0 ckd_m ckdb_m cke_m ckeb_m rstn
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ck2 vdd vss demux

* routes, 0.2 fF/um
Croute_pad pad vss {0.2f*20*wire*cfac}
Croute_outp outp vss {0.2f*15*wire*cfac}
Croute_outn outn vss {0.2f*15*wire*cfac}
Croute_vref vref vss {0.2f*15*wire*cfac}
Croute_vthp vthp vss {0.2f*15*wire*cfac}
Croute_vthn vthn vss {0.2f*15*wire*cfac}
Croute_wck0 wck0 vss {0.2f*30*wire*cfac}
Croute_wck90 wck90 vss {0.2f*30*wire*cfac}
Croute_wck180 wck180 vss {0.2f*30*wire*cfac}
Croute_wck270 wck270 vss {0.2f*30*wire*cfac}
Croute_ck0 ck0 vss {0.2f*20*wire*cfac}
Croute_ck90 ck90 vss {0.2f*20*wire*cfac}
Croute_ck180 ck180 vss {0.2f*20*wire*cfac}
Croute_ck270 ck270 vss {0.2f*20*wire*cfac}
Croute_ckd_s0 ckd_s0 vss {0.2f*20*wire*cfac}
Croute_ckd_s1 ckd_s1 vss {0.2f*20*wire*cfac}
Croute_ckdb_s0 ckdb_s0 vss {0.2f*20*wire*cfac}
Croute_ckdb_s1 ckdb_s1 vss {0.2f*20*wire*cfac}
Croute_cke_s cke_s vss {0.2f*20*wire*cfac}
Croute_ckeb_s ckeb_s vss {0.2f*20*wire*cfac}
Croute_ckd_m ckd_m vss {0.2f*20*wire*cfac}
Croute_ckdb_m ckdb_m vss {0.2f*20*wire*cfac}
Croute_cke_m cke_m vss {0.2f*20*wire*cfac}
Croute_ckeb_m ckeb_m vss {0.2f*20*wire*cfac}
Croute_d0 d0 vss {0.2f*10*wire*cfac}
Croute_d1 d1 vss {0.2f*10*wire*cfac}
Croute_d2 d2 vss {0.2f*10*wire*cfac}
Croute_d3 d3 vss {0.2f*10*wire*cfac}
Croute_d4 d4 vss {0.2f*10*wire*cfac}
Croute_d5 d5 vss {0.2f*10*wire*cfac}
Croute_q0 q0 vss {0.2f*30*wire*cfac}
Croute_q1 q1 vss {0.2f*30*wire*cfac}
Croute_q2 q2 vss {0.2f*30*wire*cfac}
Croute_q3 q3 vss {0.2f*30*wire*cfac}
Croute_q4 q4 vss {0.2f*30*wire*cfac}
Croute_q5 q5 vss {0.2f*30*wire*cfac}
Croute_q6 q6 vss {0.2f*30*wire*cfac}
Croute_q7 q7 vss {0.2f*30*wire*cfac}
Croute_q8 q8 vss {0.2f*30*wire*cfac}
Croute_q9 q9 vss {0.2f*30*wire*cfac}
Croute_q10 q10 vss {0.2f*30*wire*cfac}
Croute_q11 q11 vss {0.2f*30*wire*cfac}
Croute_ck2 ck2 vss {0.2f*30*wire*cfac}

* local nets between abutted blocks
Clocal_vbn vbn vss {0.15f*wire*cfac}
Clocal_ckd ckd vss {0.15f*wire*cfac}
Clocal_ckdb ckdb vss {0.15f*wire*cfac}
Clocal_cke cke vss {0.15f*wire*cfac}
Clocal_ckeb ckeb vss {0.15f*wire*cfac}
Clocal_db0 db0 vss {0.15f*wire*cfac}
Clocal_db1 db1 vss {0.15f*wire*cfac}
Clocal_db2 db2 vss {0.15f*wire*cfac}
Clocal_db3 db3 vss {0.15f*wire*cfac}
Clocal_db4 db4 vss {0.15f*wire*cfac}
Clocal_db5 db5 vss {0.15f*wire*cfac}
.ends lane
