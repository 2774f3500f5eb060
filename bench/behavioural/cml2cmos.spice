* cml2cmos: behavioural stand-in for testbenches, never part of the signed-off lane

.subckt cml2cmos inp inn out vcc vdd vss vbn
Cinp inp vss 10f
Cinn inn vss 10f
Bswing vss swing I = 0.1m*(tanh(20*v(inp,inn)) - v(swing,vss))   ; 10 ps edge
Cswing swing vss 1f
Rswing swing vss 1e12
Bout drive vss V = 0.5*v(vdd,vss)*(1 + v(swing,vss))
Rout drive out 50
.ends cml2cmos
