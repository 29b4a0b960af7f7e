* Pomtra WCK receiver, slew-limited quadrature phases for the interpolator
.subckt wck_rx wck0 wck90 wck180 wck270 ck0 ck90 ck180 ck270 vdd vss

* input stage
Np0 w0 wck0 vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: drives the shaper gate
Nn0 w0 wck0 vss vss nmos_lvt l=21n nfin=8 $ 8 fins: drives the shaper gate
Cw0 w0 vss {0.15f*wire*cfac}
Np90 w90 wck90 vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: drives the shaper gate
Nn90 w90 wck90 vss vss nmos_lvt l=21n nfin=8 $ 8 fins: drives the shaper gate
Cw90 w90 vss {0.15f*wire*cfac}
Np180 w180 wck180 vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: drives the shaper gate
Nn180 w180 wck180 vss vss nmos_lvt l=21n nfin=8 $ 8 fins: drives the shaper gate
Cw180 w180 vss {0.15f*wire*cfac}
Np270 w270 wck270 vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: drives the shaper gate
Nn270 w270 wck270 vss vss nmos_lvt l=21n nfin=8 $ 8 fins: drives the shaper gate
Cw270 w270 vss {0.15f*wire*cfac}

* ramp shapers
Nsp0 ck0 w0 vdd vdd pmos_lvt l=21n nfin=40 $ 40 fins: centers the ramp on the unit inverter threshold
Nsn0 ck0 w0 vss vss nmos_lvt l=21n nfin=36 $ 36 fins: about 125 ps ramp into the ramp cap
Nsp90 ck90 w90 vdd vdd pmos_lvt l=21n nfin=40 $ 40 fins: centers the ramp on the unit inverter threshold
Nsn90 ck90 w90 vss vss nmos_lvt l=21n nfin=36 $ 36 fins: about 125 ps ramp into the ramp cap
Nsp180 ck180 w180 vdd vdd pmos_lvt l=21n nfin=40 $ 40 fins: centers the ramp on the unit inverter threshold
Nsn180 ck180 w180 vss vss nmos_lvt l=21n nfin=36 $ 36 fins: about 125 ps ramp into the ramp cap
Nsp270 ck270 w270 vdd vdd pmos_lvt l=21n nfin=40 $ 40 fins: centers the ramp on the unit inverter threshold
Nsn270 ck270 w270 vss vss nmos_lvt l=21n nfin=36 $ 36 fins: about 125 ps ramp into the ramp cap

* ramp caps, large so that the code-dependent interpolator load moves the phases little
Cr0 ck0 vss {200f*cfac}
Cr90 ck90 vss {200f*cfac}
Cr180 ck180 vss {200f*cfac}
Cr270 ck270 vss {200f*cfac}
.ends wck_rx
