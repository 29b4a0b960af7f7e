* Behavioural bias: fixed gate voltage
.subckt bias iref vbn vdd vss
Riref iref vss 8k
Bvbn vbn vss V = 0.40
.ends bias
