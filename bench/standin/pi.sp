* Behavioural interpolator: sixteen ideal selectors a core, averaged and squared
.subckt pi ck0 ck90 ck180 ck270
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ ckd ckdb cke ckeb vdd vss
* data core
Xd0 ck0 ck90 ck180 ck270 sel1 sel0 mixd vdd vss pi_unit
Xd1 ck0 ck90 ck180 ck270 sel3 sel2 mixd vdd vss pi_unit
Xd2 ck0 ck90 ck180 ck270 sel5 sel4 mixd vdd vss pi_unit
Xd3 ck0 ck90 ck180 ck270 sel7 sel6 mixd vdd vss pi_unit
Xd4 ck0 ck90 ck180 ck270 sel9 sel8 mixd vdd vss pi_unit
Xd5 ck0 ck90 ck180 ck270 sel11 sel10 mixd vdd vss pi_unit
Xd6 ck0 ck90 ck180 ck270 sel13 sel12 mixd vdd vss pi_unit
Xd7 ck0 ck90 ck180 ck270 sel15 sel14 mixd vdd vss pi_unit
Xd8 ck0 ck90 ck180 ck270 sel17 sel16 mixd vdd vss pi_unit
Xd9 ck0 ck90 ck180 ck270 sel19 sel18 mixd vdd vss pi_unit
Xd10 ck0 ck90 ck180 ck270 sel21 sel20 mixd vdd vss pi_unit
Xd11 ck0 ck90 ck180 ck270 sel23 sel22 mixd vdd vss pi_unit
Xd12 ck0 ck90 ck180 ck270 sel25 sel24 mixd vdd vss pi_unit
Xd13 ck0 ck90 ck180 ck270 sel27 sel26 mixd vdd vss pi_unit
Xd14 ck0 ck90 ck180 ck270 sel29 sel28 mixd vdd vss pi_unit
Xd15 ck0 ck90 ck180 ck270 sel31 sel30 mixd vdd vss pi_unit
* edge core, inputs rotated a quadrant
Xe0 ck90 ck180 ck270 ck0 sel1 sel0 mixe vdd vss pi_unit
Xe1 ck90 ck180 ck270 ck0 sel3 sel2 mixe vdd vss pi_unit
Xe2 ck90 ck180 ck270 ck0 sel5 sel4 mixe vdd vss pi_unit
Xe3 ck90 ck180 ck270 ck0 sel7 sel6 mixe vdd vss pi_unit
Xe4 ck90 ck180 ck270 ck0 sel9 sel8 mixe vdd vss pi_unit
Xe5 ck90 ck180 ck270 ck0 sel11 sel10 mixe vdd vss pi_unit
Xe6 ck90 ck180 ck270 ck0 sel13 sel12 mixe vdd vss pi_unit
Xe7 ck90 ck180 ck270 ck0 sel15 sel14 mixe vdd vss pi_unit
Xe8 ck90 ck180 ck270 ck0 sel17 sel16 mixe vdd vss pi_unit
Xe9 ck90 ck180 ck270 ck0 sel19 sel18 mixe vdd vss pi_unit
Xe10 ck90 ck180 ck270 ck0 sel21 sel20 mixe vdd vss pi_unit
Xe11 ck90 ck180 ck270 ck0 sel23 sel22 mixe vdd vss pi_unit
Xe12 ck90 ck180 ck270 ck0 sel25 sel24 mixe vdd vss pi_unit
Xe13 ck90 ck180 ck270 ck0 sel27 sel26 mixe vdd vss pi_unit
Xe14 ck90 ck180 ck270 ck0 sel29 sel28 mixe vdd vss pi_unit
Xe15 ck90 ck180 ck270 ck0 sel31 sel30 mixe vdd vss pi_unit
Cmixd mixd vss 0.1f
Cmixe mixe vss 0.1f
Bd sqd vss V = 0.5*v(vdd)*(1 + tanh(400*(v(mixd) - 0.5*v(vdd))))
Be sqe vss V = 0.5*v(vdd)*(1 + tanh(400*(v(mixe) - 0.5*v(vdd))))
Rd sqd ckd 5k
Cd ckd vss 1f
Re sqe cke 5k
Ce cke vss 1f
Bdb ckdb vss V = v(vdd) - v(ckd)
Beb ckeb vss V = v(vdd) - v(cke)
.ends pi

.subckt pi_unit p0 p1 p2 p3 g1 g0 mix vdd vss
Bsel s vss V = (v(g1) > 0.5*v(vdd)) ? ((v(g0) > 0.5*v(vdd)) ? v(p2) : v(p3)) : ((v(g0) > 0.5*v(vdd)) ? v(p1) : v(p0))
Rsum s mix 16k
.ends pi_unit
