* Pomtra CTLE, pseudo-differential with resistor tails
.subckt ctle in vref park outp outn vbn vdd vss

* park control
Ninvn parkb park vss vss nmos_lvt l=21n nfin=1          $ 1 fin: drives two static gates
Ninvp parkb park vdd vdd pmos_lvt l=21n nfin=1          $ 1 fin: drives two static gates

* pad switch, open when parked
Nsn in parkb pad_gate vss nmos_lvt l=21n nfin=6         $ 6 fins: 2 fins cost 1.2 dB of peaking at tt
Nsp in park pad_gate vdd pmos_lvt l=21n nfin=6          $ 6 fins: carries the pad near VDDQ where the NMOS is off

* park switch to vref
Npn vref park pad_gate vss nmos_lvt l=21n nfin=2        $ 2 fins: only holds the gate at DC
Npp vref parkb pad_gate vdd pmos_lvt l=21n nfin=2       $ 2 fins: only holds the gate at DC

* input pair
* High-Vth devices are used on purpose. Their larger Vgs keeps the pad-side source low
* enough that the pair stays saturated with the pad at VDDQ and the outputs near 0.5 V.
N1 outn pad_gate source_pad vss nmos_rvt l=21n nfin=160 $ 160 fins: +2.6 dB DC gain at 0.25 mA a side
N2 outp vref source_ref vss nmos_rvt l=21n nfin=160     $ 160 fins: matches N1

* tails and degeneration
* The tails are resistors, not NMOS sources from vbn. With the pad at its low level the
* pad-side source falls to about 70 mV, where an NMOS source leaves saturation and the
* lower eye grows by 15 % or more at tt. vbn stays a port of the lane but is not used here.
Rtail_pad source_pad vss {700*rfac}                     $ 700 ohm: 0.25 mA a side at tt
Rtail_ref source_ref vss {700*rfac}
Rdeg source_pad source_ref {1100*rfac}                  $ 7.1 dB from DC to the peak behind the channel's 40 ohm
Cdeg source_pad source_ref {270f*cfac}                  $ puts the peak at 4.5 GHz with the pad and output poles

* loads
Rlp vdd outp {750*rfac}                                 $ 750 ohm: output common mode 0.51 V at tt
Rln vdd outn {750*rfac}

* local nets
Cl_parkb parkb vss {0.15f*wire*cfac}
Cl_gate pad_gate vss {0.15f*wire*cfac}
Cl_pad source_pad vss {0.15f*wire*cfac}
Cl_ref source_ref vss {0.15f*wire*cfac}
.ends ctle
