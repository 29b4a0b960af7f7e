* Behavioural WCK receiver: buffered copies slowed by a 60 ps RC
.subckt wck_rx wck0 wck90 wck180 wck270 ck0 ck90 ck180 ck270 vdd vss
B0 a0 vss V = v(wck0)
B90 a90 vss V = v(wck90)
B180 a180 vss V = v(wck180)
B270 a270 vss V = v(wck270)
R0 a0 ck0 60k
R90 a90 ck90 60k
R180 a180 ck180 60k
R270 a270 ck270 60k
C0 ck0 vss 1f
C90 ck90 vss 1f
C180 ck180 vss 1f
C270 ck270 vss 1f
.ends wck_rx
