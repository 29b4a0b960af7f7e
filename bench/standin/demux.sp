* Behavioural demultiplexer: ideal flops in the transistor demux's own ranks
.subckt demux d5 d4 d3 d2 d1 d0 ckd ckdb cke ckeb rstn
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ck2 vdd vss
Bn_d0 n_d0 vss V = v(d0)/{vdd}
Bn_d1 n_d1 vss V = v(d1)/{vdd}
Bn_d2 n_d2 vss V = v(d2)/{vdd}
Bn_d3 n_d3 vss V = v(d3)/{vdd}
Bn_d4 n_d4 vss V = v(d4)/{vdd}
Bn_d5 n_d5 vss V = v(d5)/{vdd}
Bn_ckd n_ckd vss V = v(ckd)/{vdd}
Bn_ckdb n_ckdb vss V = v(ckdb)/{vdd}
Bn_cke n_cke vss V = v(cke)/{vdd}
Bn_ckeb n_ckeb vss V = v(ckeb)/{vdd}
Bn_rstn n_rstn vss V = v(rstn)/{vdd}
Aadc [n_d0 n_d1 n_d2 n_d3 n_d4 n_d5 n_ckd n_ckdb n_cke n_ckeb n_rstn] [g_d0 g_d1 g_d2 g_d3 g_d4 g_d5 g_ckd g_ckdb g_cke g_ckeb g_rstn] demux_adc
* first rank, half a WCK after each slicer's clock
Aff_a0 g_d0 g_ckdb NULL NULL a0 NULL demux_ff
Aff_a1 g_d1 g_ckdb NULL NULL a1 NULL demux_ff
Aff_a2 g_d2 g_ckd NULL NULL a2 NULL demux_ff
Aff_a3 g_d3 g_ckd NULL NULL a3 NULL demux_ff
Aff_a4 g_d4 g_ckeb NULL NULL a4 NULL demux_ff
Aff_a5 g_d5 g_cke NULL NULL a5 NULL demux_ff
* resolving stage, even bits to ckd and odd bits to ckdb
Aff_b0 a0 g_ckd NULL NULL b0 NULL demux_ff
Aff_b1 a1 g_ckd NULL NULL b1 NULL demux_ff
Aff_b2 a2 g_ckdb NULL NULL b2 NULL demux_ff
Aff_b3 a3 g_ckdb NULL NULL b3 NULL demux_ff
Aff_b4 a4 g_ckd NULL NULL b4 NULL demux_ff
Aff_b5 a5 g_ckdb NULL NULL b5 NULL demux_ff
* one symbol group on ckd, and the group before it
Aff_c0 b0 g_ckd NULL NULL c0 NULL demux_ff
Aff_p0 c0 g_ckd NULL NULL p0 NULL demux_ff
Aff_c1 b1 g_ckd NULL NULL c1 NULL demux_ff
Aff_p1 c1 g_ckd NULL NULL p1 NULL demux_ff
Aff_c2 b2 g_ckd NULL NULL c2 NULL demux_ff
Aff_p2 c2 g_ckd NULL NULL p2 NULL demux_ff
Aff_c3 b3 g_ckd NULL NULL c3 NULL demux_ff
Aff_p3 c3 g_ckd NULL NULL p3 NULL demux_ff
Aff_c4 b4 g_ckd NULL NULL c4 NULL demux_ff
Aff_p4 c4 g_ckd NULL NULL p4 NULL demux_ff
Aff_c5 b5 g_ckd NULL NULL c5 NULL demux_ff
Aff_p5 c5 g_ckd NULL NULL p5 NULL demux_ff
* divider, held low in reset
Ainv g_rstn rst demux_inv
Aff_div ck2n g_ckd NULL rst ck2d ck2n demux_ff
* second rank, launched on the falling ck2 to centre q on the rising one
Aff_q0 p0 ck2n NULL rst o0 NULL demux_ff
Aff_q1 p1 ck2n NULL rst o1 NULL demux_ff
Aff_q2 p2 ck2n NULL rst o2 NULL demux_ff
Aff_q3 p3 ck2n NULL rst o3 NULL demux_ff
Aff_q4 c0 ck2n NULL rst o4 NULL demux_ff
Aff_q5 c1 ck2n NULL rst o5 NULL demux_ff
Aff_q6 c2 ck2n NULL rst o6 NULL demux_ff
Aff_q7 c3 ck2n NULL rst o7 NULL demux_ff
Aff_q8 p4 ck2n NULL rst o8 NULL demux_ff
Aff_q9 p5 ck2n NULL rst o9 NULL demux_ff
Aff_q10 c4 ck2n NULL rst o10 NULL demux_ff
Aff_q11 c5 ck2n NULL rst o11 NULL demux_ff
Adac [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 ck2d] [u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 uck2] demux_dac
Bq0 q0 vss V = v(u0)*v(vdd)
Bq1 q1 vss V = v(u1)*v(vdd)
Bq2 q2 vss V = v(u2)*v(vdd)
Bq3 q3 vss V = v(u3)*v(vdd)
Bq4 q4 vss V = v(u4)*v(vdd)
Bq5 q5 vss V = v(u5)*v(vdd)
Bq6 q6 vss V = v(u6)*v(vdd)
Bq7 q7 vss V = v(u7)*v(vdd)
Bq8 q8 vss V = v(u8)*v(vdd)
Bq9 q9 vss V = v(u9)*v(vdd)
Bq10 q10 vss V = v(u10)*v(vdd)
Bq11 q11 vss V = v(u11)*v(vdd)
Bck2 ck2 vss V = v(uck2)*v(vdd)
.model demux_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model demux_ff d_dff(clk_delay=20p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model demux_inv d_inverter(rise_delay=1p fall_delay=1p)
.model demux_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends demux
