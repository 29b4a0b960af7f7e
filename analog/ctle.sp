* Pomtra CTLE, pseudo-differential with resistor tails
.subckt ctle in vref park outp outn vbn vdd vss

* park control
Ninvn parkb park vss vss nmos_lvt l=21n nfin=1      $ 1 fin: drives two static gates
Ninvp parkb park vdd vdd pmos_lvt l=21n nfin=1      $ 1 fin: drives two static gates

* pad switch, open when parked
Nsn in parkb gate vss nmos_lvt l=21n nfin=6         $ 6 fins: keeps the 4 GHz peak, 2 fins cost 1.2 dB of peaking
Nsp in park gate vdd pmos_lvt l=21n nfin=6          $ 6 fins: passes the pad near VDDQ where the NMOS is off

* park switch to vref
Npn vref park gate vss nmos_lvt l=21n nfin=2        $ 2 fins: only holds the gate at DC
Npp vref parkb gate vdd pmos_lvt l=21n nfin=2       $ 2 fins: only holds the gate at DC

* input pair
* High-Vth devices are used on purpose. Their larger Vgs keeps the pad-side source low
* enough that the pair stays saturated with the pad at VDDQ and the outputs near 0.5 V.
N1 outn gate source_p vss nmos_rvt l=21n nfin=160   $ 160 fins: gm for 0 dB DC gain at about 190 uA a side
N2 outp vref source_n vss nmos_rvt l=21n nfin=160   $ 160 fins: matches N1

* tails and degeneration
* The tails are resistors, not NMOS sources from vbn. With the pad at its low level the
* pad-side source falls to about 70 mV, where an NMOS source leaves saturation and the
* lower eye expands by 15 % or more. vbn is kept as a port for the lane but is not used.
Rtp source_p vss {700*rfac}                         $ 700 ohm: about 190 uA a side at tt
Rtn source_n vss {700*rfac}
Rdeg source_p source_n {1500*rfac}                  $ sets 7 dB of DC-to-peak ratio
Cdeg source_p source_n {220f*cfac}                  $ zero near 0.5 GHz, peak near 4 GHz

* loads
Rlp vdd outp {790*rfac}                             $ 790 ohm: output common mode 0.50 V at tt
Rln vdd outn {790*rfac}

* local nets
Cl_parkb parkb vss {0.15f*wire*cfac}
Cl_gate gate vss {0.15f*wire*cfac}
Cl_sp source_p vss {0.15f*wire*cfac}
Cl_sn source_n vss {0.15f*wire*cfac}
.ends ctle
