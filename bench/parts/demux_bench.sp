* Pomtra demux bench, corner @CORNER@, wire @WIRE@
.include @MODELS@
.include @SLICER@
.include @DEMUX@
.param vdd=@VDD@ vddq=@VDD@ rfac=@RFAC@ cfac=@CFAC@ wire=@WIRE@ standin_speed=@SPEED@
.param cm=0.45 vth=20m
.temp @TEMP@

* supplies, the demux on its own rail
Vslicer vdds 0 {vdd}
Vdemux vddd 0 {vdd}

* thresholds, upper at +2*vth and lower at -2*vth
Vthp vthp 0 {cm+vth}
Vthn vthn 0 {cm-vth}

* clock buffers
Vckd ckd_src 0 pulse(0 {vdd} 90p 20p 20p 105p 250p)
Vcke cke_src 0 pulse(0 {vdd} 152.5p 20p 20p 105p 250p)
Vckdb ckdb_src 0 pulse(0 {vdd} 215p 20p 20p 105p 250p)
Vckeb ckeb_src 0 pulse(0 {vdd} 277.5p 20p 20p 105p 250p)
Rckd ckd_src ckd 50
Rcke cke_src cke 50
Rckdb ckdb_src ckdb 50
Rckeb ckeb_src ckeb 50
Cckd ckd 0 {4f*wire*cfac}
Ccke cke 0 {4f*wire*cfac}
Cckdb ckdb 0 {4f*wire*cfac}
Cckeb ckeb 0 {4f*wire*cfac}

Vrstn rstn 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})

* slicer inputs
@INPUTS@

* slicers at trim code 64
Xeven_up even_p even_n vthp vthn ckd d0 d0b vdds 0 0 0 0 0 0 vdds 0 slicer
Xeven_lo even_p even_n vthn vthp ckd d1 d1b vdds 0 0 0 0 0 0 vdds 0 slicer
Xodd_up odd_p odd_n vthp vthn ckdb d2 d2b vdds 0 0 0 0 0 0 vdds 0 slicer
Xodd_lo odd_p odd_n vthn vthp ckdb d3 d3b vdds 0 0 0 0 0 0 vdds 0 slicer
Xeven_edge edge_even_p edge_even_n vthp vthp cke d4 d4b vdds 0 0 0 0 0 0 vdds 0 slicer
Xodd_edge edge_odd_p edge_odd_n vthp vthp ckeb d5 d5b vdds 0 0 0 0 0 0 vdds 0 slicer

* 10 um routes into the demux, unused complements lightly loaded
Cd0 d0 0 {2f*wire*cfac}
Cd1 d1 0 {2f*wire*cfac}
Cd2 d2 0 {2f*wire*cfac}
Cd3 d3 0 {2f*wire*cfac}
Cd4 d4 0 {2f*wire*cfac}
Cd5 d5 0 {2f*wire*cfac}
Cd0b d0b 0 0.5f
Cd1b d1b 0 0.5f
Cd2b d2b 0 0.5f
Cd3b d3b 0 0.5f
Cd4b d4b 0 0.5f
Cd5b d5b 0 0.5f

Xdemux d5 d4 d3 d2 d1 d0 ckd ckdb cke ckeb rstn q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ck2 vddd 0 demux

* 30 um routes to the logic
Cq0 q0 0 {6f*wire*cfac}
Cq1 q1 0 {6f*wire*cfac}
Cq2 q2 0 {6f*wire*cfac}
Cq3 q3 0 {6f*wire*cfac}
Cq4 q4 0 {6f*wire*cfac}
Cq5 q5 0 {6f*wire*cfac}
Cq6 q6 0 {6f*wire*cfac}
Cq7 q7 0 {6f*wire*cfac}
Cq8 q8 0 {6f*wire*cfac}
Cq9 q9 0 {6f*wire*cfac}
Cq10 q10 0 {6f*wire*cfac}
Cq11 q11 0 {6f*wire*cfac}
Cck2 ck2 0 {6f*wire*cfac}

.tran 1p @TSTOP@ uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata @DATA@ @VECTORS@
echo "bench finished"
quit
.endc
.end
