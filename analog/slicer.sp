* Pomtra slicer: StrongARM with threshold pair, NRZ latch and 7-bit trim
.subckt slicer inp inn refp refn clk q qb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* sampling pairs
Ntail tail clk vss vss nmos_lvt l=21n nfin=20 $ 20 fins: also sinks the trim current without lifting tail
Ninp xl inp tail vss nmos_slvt l=21n nfin=4 $ slvt, 4 fins: 45 ps at ss with input cm 0.35 V
Nrefn xl refn tail vss nmos_slvt l=21n nfin=4 $ matches Ninp so the threshold tracks refp - refn
Ninn xr inn tail vss nmos_slvt l=21n nfin=4 $ as Ninp
Nrefp xr refp tail vss nmos_slvt l=21n nfin=4 $ as Ninp

* regeneration
Nlatl dl dr xl vss nmos_lvt l=21n nfin=6 $ 6 fins: regeneration is most of clock-to-q
Nlatr dr dl xr vss nmos_lvt l=21n nfin=6 $ as Nlatl
Nplatl dl dr vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: restores the high side within the half period
Nplatr dr dl vdd vdd pmos_lvt l=21n nfin=4 $ as Nplatl

* precharge
Nppdl dl clk vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: settles in 125 ps at ss
Nppdr dr clk vdd vdd pmos_lvt l=21n nfin=2 $ as Nppdl
Nppxl xl clk vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: settles in 125 ps at ss
Nppxr xr clk vdd vdd pmos_lvt l=21n nfin=2 $ as Nppxl
Npeqx xl clk xr vdd pmos_lvt l=21n nfin=2 $ equalizer against decision memory
Npeqd dl clk dr vdd pmos_lvt l=21n nfin=2 $ equalizer against decision memory

* buffers
Npbl setq dl vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: fast rise into Nqbd
Nbl setq dl vss vss nmos_lvt l=21n nfin=1 $ minimum, only resets during precharge
Npbr resetq dr vdd vdd pmos_lvt l=21n nfin=3 $ as Npbl
Nbr resetq dr vss vss nmos_lvt l=21n nfin=1 $ as Nbl

* output drivers and keeper
Npqu q dl vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: 3 fF load within the clock-to-q budget
Nqd q resetq vss vss nmos_lvt l=21n nfin=4 $ 4 fins: 3 fF load within the clock-to-q budget
Npqbu qb dr vdd vdd pmos_lvt l=21n nfin=6 $ as Npqu
Nqbd qb setq vss vss nmos_lvt l=21n nfin=4 $ as Nqd
Npkq q qb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, minimum so the drivers win quickly
Nkq q qb vss vss nmos_lvt l=21n nfin=1 $ keeper
Npkqb qb q vdd vdd pmos_lvt l=21n nfin=1 $ keeper
Nkqb qb q vss vss nmos_lvt l=21n nfin=1 $ keeper

* trim decode
Npinv6 trim6b trim6 vdd vdd pmos_lvt l=21n nfin=1 $ static level, minimum
Ninv6 trim6b trim6 vss vss nmos_lvt l=21n nfin=1 $ static level, minimum
Npinv5 trim5b trim5 vdd vdd pmos_lvt l=21n nfin=1 $ static level, minimum
Ninv5 trim5b trim5 vss vss nmos_lvt l=21n nfin=1 $ static level, minimum

* trim current into xr
* The three segments carry 16 steps a side each. Their resistors differ because the
* measured segment weights differed at tt (code-dependent loading behind the resistors).
Rrseg0 xr rseg0 {86.3k*rfac}
Nrseg0a rseg0 trim6 tail vss nmos_lvt l=21n nfin=2 $ 2 fins: small drop against 86 kohm
Nrseg0b rseg0 trim5 tail vss nmos_lvt l=21n nfin=2 $ as Nrseg0a
Rrseg1 xr rseg1 {98.8k*rfac}
Nrseg1 rseg1 trim6 tail vss nmos_lvt l=21n nfin=2 $ as Nrseg0a
Rrseg2 xr rseg2 {76.9k*rfac}
Nrseg2a rseg2 trim5 rmid2 vss nmos_lvt l=21n nfin=4 $ 4 fins: a series pair acts as 2 fins
Nrseg2b rmid2 trim6 tail vss nmos_lvt l=21n nfin=4 $ as Nrseg2a
Rrbit4 xr rbit4 {75k*rfac}
Nrbit4 rbit4 trim4 tail vss nmos_lvt l=21n nfin=1 $ minimum, resistor sets the weight
Rrbit3 xr rbit3 {150k*rfac}
Nrbit3 rbit3 trim3 tail vss nmos_lvt l=21n nfin=1 $ minimum, resistor sets the weight
Rrbit2 xr rbit2 {300k*rfac}
Nrbit2 rbit2 trim2 tail vss nmos_lvt l=21n nfin=1 $ minimum, resistor sets the weight
Rrbit1 xr rbit1 {600k*rfac}
Nrbit1 rbit1 trim1 tail vss nmos_lvt l=21n nfin=1 $ minimum, resistor sets the weight
Rrbit0 xr rbit0 {1.2meg*rfac}
Nrbit0 rbit0 trim0 tail vss nmos_lvt l=21n nfin=1 $ 1.2 Mohm and 1 fin: about 1.2 mV a step at tt

* trim current into xl
Rlseg0 xl lseg0 {86.3k*rfac}
Nlseg0a lseg0 trim6b lmid0 vss nmos_lvt l=21n nfin=4 $ series pair, as Nrseg2a
Nlseg0b lmid0 trim5b tail vss nmos_lvt l=21n nfin=4 $ as Nlseg0a
Rlseg1 xl lseg1 {98.8k*rfac}
Nlseg1 lseg1 trim6b tail vss nmos_lvt l=21n nfin=2 $ as Nrseg0a
Rlseg2 xl lseg2 {76.9k*rfac}
Nlseg2a lseg2 trim6b tail vss nmos_lvt l=21n nfin=2 $ as Nrseg0a
Nlseg2b lseg2 trim5b tail vss nmos_lvt l=21n nfin=2 $ as Nrseg0a
Rlfix xl lfix {49k*rfac}
Nlfix lfix vdd tail vss nmos_lvt l=21n nfin=2 $ fixed share that centres code 64
Rldum xl ldum {38.7k*rfac}
Nldum ldum vss tail vss nmos_lvt l=21n nfin=5 $ off, loads xl like the five bit switches load xr

* local nets
Ctail tail vss {0.15f*wire*cfac}
Cxl xl vss {0.15f*wire*cfac}
Cxr xr vss {0.15f*wire*cfac}
Cdl dl vss {0.15f*wire*cfac}
Cdr dr vss {0.15f*wire*cfac}
Csetq setq vss {0.15f*wire*cfac}
Cresetq resetq vss {0.15f*wire*cfac}
Ctrim6b trim6b vss {0.15f*wire*cfac}
Ctrim5b trim5b vss {0.15f*wire*cfac}
Crseg0 rseg0 vss {0.15f*wire*cfac}
Crseg1 rseg1 vss {0.15f*wire*cfac}
Crseg2 rseg2 vss {0.15f*wire*cfac}
Crmid2 rmid2 vss {0.15f*wire*cfac}
Crbit4 rbit4 vss {0.15f*wire*cfac}
Crbit3 rbit3 vss {0.15f*wire*cfac}
Crbit2 rbit2 vss {0.15f*wire*cfac}
Crbit1 rbit1 vss {0.15f*wire*cfac}
Crbit0 rbit0 vss {0.15f*wire*cfac}
Clseg0 lseg0 vss {0.15f*wire*cfac}
Clmid0 lmid0 vss {0.15f*wire*cfac}
Clseg1 lseg1 vss {0.15f*wire*cfac}
Clseg2 lseg2 vss {0.15f*wire*cfac}
Clfix lfix vss {0.15f*wire*cfac}
Cldum ldum vss {0.15f*wire*cfac}
.ends slicer
