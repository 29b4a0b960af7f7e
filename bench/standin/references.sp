* Behavioural threshold generator: ideal ladder taps and replica at the CTLE's 0 dB scale
.subckt references vddq vref vthp vthn vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ scale3 scale2 scale1 scale0 zero vbn vdd vss
.param gdc=1.0 cmout=0.45
Bcode code vss V = 32*u(v(vref_code5)-0.5*v(vdd)) + 16*u(v(vref_code4)-0.5*v(vdd)) + 8*u(v(vref_code3)-0.5*v(vdd))
+ + 4*u(v(vref_code2)-0.5*v(vdd)) + 2*u(v(vref_code1)-0.5*v(vdd)) + u(v(vref_code0)-0.5*v(vdd))
Bscale scale vss V = 0.6 + (0.7/15)*(8*u(v(scale3)-0.5*v(vdd)) + 4*u(v(scale2)-0.5*v(vdd))
+ + 2*u(v(scale1)-0.5*v(vdd)) + u(v(scale0)-0.5*v(vdd)))
Bvref vref vss V = v(vddq)*(0.70 + 0.10*v(code)/63)
Bvthp vthp vss V = cmout + (1 - u(v(zero)-0.5*v(vdd)))*gdc*v(scale)*43.75m
Bvthn vthn vss V = cmout - (1 - u(v(zero)-0.5*v(vdd)))*gdc*v(scale)*43.75m
.ends references
