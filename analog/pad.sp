* Pomtra receive pad
.subckt pad pad vddq vss
* on-die termination, matched to the 40 ohm channel
Rterm pad vddq {40*rfac}
* ESD diodes and bond pad
Cesd pad vss {200f*cfac}
.ends pad
