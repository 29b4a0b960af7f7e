* Pomtra references: vref DAC and threshold replica
.subckt references vddq vref vthp vthn vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ scale3 scale2 scale1 scale0 zero vbn vdd vss

* Resistive summing DACs replace a ladder and 64:1 mux tree, which saves about 90 devices in
* the lane deck. Buffered code bits drive vref, tap_p and tap_n through binary-weighted
* resistors, so the steps are resistor ratios and track VDDQ.

* vref code buffers
Ncb5n code_bar5 vref_code5 vss vss nmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb5p code_bar5 vref_code5 vdd vdd pmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb4n code_bar4 vref_code4 vss vss nmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb4p code_bar4 vref_code4 vdd vdd pmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb3n code_bar3 vref_code3 vss vss nmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb3p code_bar3 vref_code3 vdd vdd pmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb2n code_bar2 vref_code2 vss vss nmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb2p code_bar2 vref_code2 vdd vdd pmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb1n code_bar1 vref_code1 vss vss nmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb1p code_bar1 vref_code1 vdd vdd pmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb0n code_bar0 vref_code0 vss vss nmos_lvt l=21n nfin=1     $ 1 fin: drives one gate
Ncb0p code_bar0 vref_code0 vdd vdd pmos_lvt l=21n nfin=1     $ 1 fin: drives one gate

Ncd5n code_bit5 code_bar5 vss vss nmos_lvt l=21n nfin=4      $ 4 fins: MSB droop under 0.1 LSB
Ncd5p code_bit5 code_bar5 vddq vdd pmos_lvt l=21n nfin=4     $ 4 fins: MSB droop under 0.1 LSB
Ncd4n code_bit4 code_bar4 vss vss nmos_lvt l=21n nfin=2      $ 2 fins: half the MSB load
Ncd4p code_bit4 code_bar4 vddq vdd pmos_lvt l=21n nfin=2     $ 2 fins: half the MSB load
Ncd3n code_bit3 code_bar3 vss vss nmos_lvt l=21n nfin=1      $ 1 fin: legs of 1.5M or more
Ncd3p code_bit3 code_bar3 vddq vdd pmos_lvt l=21n nfin=1     $ 1 fin: legs of 1.5M or more
Ncd2n code_bit2 code_bar2 vss vss nmos_lvt l=21n nfin=1      $ 1 fin: legs of 1.5M or more
Ncd2p code_bit2 code_bar2 vddq vdd pmos_lvt l=21n nfin=1     $ 1 fin: legs of 1.5M or more
Ncd1n code_bit1 code_bar1 vss vss nmos_lvt l=21n nfin=1      $ 1 fin: legs of 1.5M or more
Ncd1p code_bit1 code_bar1 vddq vdd pmos_lvt l=21n nfin=1     $ 1 fin: legs of 1.5M or more
Ncd0n code_bit0 code_bar0 vss vss nmos_lvt l=21n nfin=1      $ 1 fin: legs of 1.5M or more
Ncd0p code_bit0 code_bar0 vddq vdd pmos_lvt l=21n nfin=1     $ 1 fin: legs of 1.5M or more

* scale code buffers
* The first stage runs from VDDQ as well because tap_n takes the inverted bits.
Nsb3n scale_bar3 scale3 vss vss nmos_lvt l=21n nfin=1        $ 1 fin: gate and one 857k or larger leg
Nsb3p scale_bar3 scale3 vddq vdd pmos_lvt l=21n nfin=1       $ 1 fin: gate and one 857k or larger leg
Nsb2n scale_bar2 scale2 vss vss nmos_lvt l=21n nfin=1        $ 1 fin: gate and one 857k or larger leg
Nsb2p scale_bar2 scale2 vddq vdd pmos_lvt l=21n nfin=1       $ 1 fin: gate and one 857k or larger leg
Nsb1n scale_bar1 scale1 vss vss nmos_lvt l=21n nfin=1        $ 1 fin: gate and one 857k or larger leg
Nsb1p scale_bar1 scale1 vddq vdd pmos_lvt l=21n nfin=1       $ 1 fin: gate and one 857k or larger leg
Nsb0n scale_bar0 scale0 vss vss nmos_lvt l=21n nfin=1        $ 1 fin: gate and one 857k or larger leg
Nsb0p scale_bar0 scale0 vddq vdd pmos_lvt l=21n nfin=1       $ 1 fin: gate and one 857k or larger leg

Nsd3n scale_bit3 scale_bar3 vss vss nmos_lvt l=21n nfin=1    $ 1 fin: one 857k or larger leg
Nsd3p scale_bit3 scale_bar3 vddq vdd pmos_lvt l=21n nfin=1   $ 1 fin: one 857k or larger leg
Nsd2n scale_bit2 scale_bar2 vss vss nmos_lvt l=21n nfin=1    $ 1 fin: one 857k or larger leg
Nsd2p scale_bit2 scale_bar2 vddq vdd pmos_lvt l=21n nfin=1   $ 1 fin: one 857k or larger leg
Nsd1n scale_bit1 scale_bar1 vss vss nmos_lvt l=21n nfin=1    $ 1 fin: one 857k or larger leg
Nsd1p scale_bit1 scale_bar1 vddq vdd pmos_lvt l=21n nfin=1   $ 1 fin: one 857k or larger leg
Nsd0n scale_bit0 scale_bar0 vss vss nmos_lvt l=21n nfin=1    $ 1 fin: one 857k or larger leg
Nsd0p scale_bit0 scale_bar0 vddq vdd pmos_lvt l=21n nfin=1   $ 1 fin: one 857k or larger leg

* vref DAC, 0.72 to 0.82 VDDQ
* vref sees 10k and 1 pF, where the taps see 20k. The CTLE input pair couples the data into
* vref (2.5 mV p-p at tt with 200 fF), and the larger capacitor holds that to about 0.5 mV.
Rva vddq vref {13.8889k*rfac}       $ 72 uS of the node's 100 uS: code 0 at 0.72 VDDQ
Rvb vref vss {55.5556k*rfac}        $ 18 uS: brings the node to 100 uS (10k)
Rv5 code_bit5 vref {196.875k*rfac}
Rv4 code_bit4 vref {393.75k*rfac}
Rv3 code_bit3 vref {787.5k*rfac}
Rv2 code_bit2 vref {1.575meg*rfac}
Rv1 code_bit1 vref {3.15meg*rfac}
Rv0 code_bit0 vref {6.3meg*rfac}
Cvref vref vss {1p*cfac}

* upper tap, vref + scale x 0.0625 VDDQ
Rpa vddq tap_p {26.4026k*rfac}      $ 37.875 uS of 50 uS: tap rises with vref by 0.02 VDDQ
Rpb tap_p vss {202.532k*rfac}       $ 4.9375 uS: brings the tap to 50 uS (20k)
Rp5 code_bit5 tap_p {393.75k*rfac}
Rp4 code_bit4 tap_p {787.5k*rfac}
Rp3 code_bit3 tap_p {1.575meg*rfac}
Rp2 code_bit2 tap_p {3.15meg*rfac}
Rp1 code_bit1 tap_p {6.3meg*rfac}
Rp0 code_bit0 tap_p {12.6meg*rfac}
Rps3 scale_bit3 tap_p {857.143k*rfac}
Rps2 scale_bit2 tap_p {1.714286meg*rfac}
Rps1 scale_bit1 tap_p {3.428571meg*rfac}
Rps0 scale_bit0 tap_p {6.857143meg*rfac}
Ctap_p tap_p vss {50f*cfac}

* lower tap, vref - scale x 0.0625 VDDQ, built on the inverted scale bits
Rna vddq tap_n {31.3112k*rfac}      $ 31.9375 uS of 50 uS: tap rises with vref by 0.02 VDDQ
Rnb tap_n vss {91.954k*rfac}        $ 10.875 uS: brings the tap to 50 uS (20k)
Rn5 code_bit5 tap_n {393.75k*rfac}
Rn4 code_bit4 tap_n {787.5k*rfac}
Rn3 code_bit3 tap_n {1.575meg*rfac}
Rn2 code_bit2 tap_n {3.15meg*rfac}
Rn1 code_bit1 tap_n {6.3meg*rfac}
Rn0 code_bit0 tap_n {12.6meg*rfac}
Rns3 scale_bar3 tap_n {857.143k*rfac}
Rns2 scale_bar2 tap_n {1.714286meg*rfac}
Rns1 scale_bar1 tap_n {3.428571meg*rfac}
Rns0 scale_bar0 tap_n {6.857143meg*rfac}
Ctap_n tap_n vss {50f*cfac}

* zero switches
Nzbn zero_bar zero vss vss nmos_lvt l=21n nfin=1             $ 1 fin: drives one gate
Nzbp zero_bar zero vdd vdd pmos_lvt l=21n nfin=1             $ 1 fin: drives one gate
Nzp1 tap_p zero replica_inp vdd pmos_lvt l=21n nfin=2        $ 2 fins: settles the tap into the gate fast
Nzp2 vref zero_bar replica_inp vdd pmos_lvt l=21n nfin=2     $ 2 fins: same as the tap switch
Nzn1 tap_n zero replica_inn vdd pmos_lvt l=21n nfin=2        $ 2 fins: settles the tap into the gate fast
Nzn2 vref zero_bar replica_inn vdd pmos_lvt l=21n nfin=2     $ 2 fins: same as the tap switch

* quarter-scale replica of the CTLE DC path
* Any change to the DC path in ctle.sp must be repeated here at a quarter of the fins and four
* times the resistance. The CTLE has resistor tails, so vbn is unused but kept as a port.
Nri1 vthn replica_inp source_p vss nmos_rvt l=21n nfin=40   $ 40 fins: CTLE input pair / 4
Nri2 vthp replica_inn source_n vss nmos_rvt l=21n nfin=40   $ 40 fins: CTLE input pair / 4
Rrtp source_p vss {2.8k*rfac}
Rrtn source_n vss {2.8k*rfac}
Rrdeg source_p source_n {6k*rfac}
Rrlp vdd vthp {3k*rfac}
Rrln vdd vthn {3k*rfac}

* slicer kickback decoupling
* vthp carries the edge slicers as well, so its kicks are not balanced by vthn.
Cthp vthp vss {400f*cfac}
Cthn vthn vss {400f*cfac}

* local nets
Cl_cb5 code_bar5 vss {0.15f*wire*cfac}
Cl_cb4 code_bar4 vss {0.15f*wire*cfac}
Cl_cb3 code_bar3 vss {0.15f*wire*cfac}
Cl_cb2 code_bar2 vss {0.15f*wire*cfac}
Cl_cb1 code_bar1 vss {0.15f*wire*cfac}
Cl_cb0 code_bar0 vss {0.15f*wire*cfac}
Cl_cd5 code_bit5 vss {0.15f*wire*cfac}
Cl_cd4 code_bit4 vss {0.15f*wire*cfac}
Cl_cd3 code_bit3 vss {0.15f*wire*cfac}
Cl_cd2 code_bit2 vss {0.15f*wire*cfac}
Cl_cd1 code_bit1 vss {0.15f*wire*cfac}
Cl_cd0 code_bit0 vss {0.15f*wire*cfac}
Cl_sb3 scale_bar3 vss {0.15f*wire*cfac}
Cl_sb2 scale_bar2 vss {0.15f*wire*cfac}
Cl_sb1 scale_bar1 vss {0.15f*wire*cfac}
Cl_sb0 scale_bar0 vss {0.15f*wire*cfac}
Cl_sd3 scale_bit3 vss {0.15f*wire*cfac}
Cl_sd2 scale_bit2 vss {0.15f*wire*cfac}
Cl_sd1 scale_bit1 vss {0.15f*wire*cfac}
Cl_sd0 scale_bit0 vss {0.15f*wire*cfac}
Cl_tp tap_p vss {0.15f*wire*cfac}
Cl_tn tap_n vss {0.15f*wire*cfac}
Cl_zb zero_bar vss {0.15f*wire*cfac}
Cl_rp replica_inp vss {0.15f*wire*cfac}
Cl_rn replica_inn vss {0.15f*wire*cfac}
Cl_sp source_p vss {0.15f*wire*cfac}
Cl_sn source_n vss {0.15f*wire*cfac}

* leg bodies on the code and scale lines
* Each line feeds megohm DAC legs whose bodies load its driver. Without this the 1-fin buffers' outputs
* carry little more than device charge, and the ff_cold transient lost convergence at code edges.
Cb_cd5 code_bit5 vss {1f*cfac}            $ about 1 fF of leg body, estimated
Cb_cd4 code_bit4 vss {1f*cfac}
Cb_cd3 code_bit3 vss {1f*cfac}
Cb_cd2 code_bit2 vss {1f*cfac}
Cb_cd1 code_bit1 vss {1f*cfac}
Cb_cd0 code_bit0 vss {1f*cfac}
Cb_sd3 scale_bit3 vss {1f*cfac}
Cb_sd2 scale_bit2 vss {1f*cfac}
Cb_sd1 scale_bit1 vss {1f*cfac}
Cb_sd0 scale_bit0 vss {1f*cfac}
Cb_sb3 scale_bar3 vss {1f*cfac}
Cb_sb2 scale_bar2 vss {1f*cfac}
Cb_sb1 scale_bar1 vss {1f*cfac}
Cb_sb0 scale_bar0 vss {1f*cfac}
.ends references
