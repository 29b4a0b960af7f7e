* Pomtra bias, 50 uA reference to the vbn gate line
.subckt bias iref vbn vdd vss

* reference device
* The slvt device on top holds the drain of Nref near 0.16 V, close to where the tail
* sources sit, so the mirror ratio holds without a cascode in the tails.
Ntop iref vbn drain vss nmos_slvt l=21n nfin=32     $ 32 fins: low Vgs leaves about 0.16 V on Nref drain
Nref drain vbn vss vss nmos_lvt l=21n nfin=4        $ 4 fins: 12.5 uA a fin, a tail of n fins carries n x 12.5 uA

* gate line filter
Rfilt iref vbn {10k*rfac}                           $ isolates the reference from kickback on vbn
Cfilt vbn vss {50f*cfac}

* local nets
Cl_drain drain vss {0.15f*wire*cfac}
.ends bias
