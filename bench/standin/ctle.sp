* Behavioural CTLE: 0 dB DC, 7 dB of peaking, 12 GHz output pole
.subckt ctle in vref park outp outn vbn vdd vss
.param gdc=1.0 boost=1.2387 tau=31.8p fout=12g cmout=0.45
Bx x vss V = (v(park) > 0.5*v(vdd)) ? 0 : (v(in) - v(vref))
Rlow x low 1k
Clow low vss {tau/1k}
Bpeak peak vss V = gdc*(v(x) + boost*(v(x) - v(low)))
Rout peak y 1k
Cout y vss {1/(6.2832*fout*1k)}
Bp outp vss V = cmout + 0.5*v(y)
Bn outn vss V = cmout - 0.5*v(y)
.ends ctle
