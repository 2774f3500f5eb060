* bias: behavioural stand-in for testbenches, never part of the signed-off lane

.subckt bias iref vbn vcc vss vbias=0.95
Riref iref vss 9k
Vbias drive vss {vbias}
Rout drive vbn 10
.ends bias
