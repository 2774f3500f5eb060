* pd: behavioural stand-in for testbenches, never part of the signed-off lane

* Latch with a normalized state, transparent while en is near 1
.subckt bh_pd_latch d q en vss
Bstate vss q I = 1m*v(en,vss)*(tanh(20*v(d,vss)) - v(q,vss))
Cstate q vss 1f
Rstate q vss 1e12
.ends bh_pd_latch

.subckt pd dp dn clkp clkn u1p u1n u2p u2n u3p u3n u4p u4n vcc vss vbn tclock=13.4p
Cdp dp vss 10f
Cdn dn vss 10f
Cclkp clkp vss 10f
Cclkn clkn vss 10f

* CLOCK DELAY
Bclock vss clock I = 0.5m*(tanh(20*v(clkp,clkn)) - v(clock,vss))
Cclock clock vss 1f
Rclock clock vss 1e12
Esend send vss clock vss 1
Tclock send vss late vss z0=50 td={tclock} rel=10
Rlate late vss 50
Bopen open vss V = 0.5*(1 + tanh(10*v(late,vss)))
Bshut shut vss V = 0.5*(1 - tanh(10*v(late,vss)))

* DATA
Bdata data vss V = tanh(20*v(dp,dn))
Von on vss 1

* The data copy for U1 passes a latch held open, so it lags by the latches' own clock-to-Q.
Xcopy data copy on vss bh_pd_latch

* U4 ON THE RISING EDGE, U5 ON THE FALLING, U6 ON THE NEXT RISING, U7 ON THE NEXT FALLING
Xmaster4 data master4 shut vss bh_pd_latch
Xslave4 master4 q4 open vss bh_pd_latch
Xlatch5 q4 q5 shut vss bh_pd_latch
Xlatch6 q5 q6 open vss bh_pd_latch
Xlatch7 q6 q7 shut vss bh_pd_latch

* XORS
Bu1 vss u1 I = 0.25m*(-tanh(20*v(copy,vss))*tanh(20*v(q4,vss)) - v(u1,vss))
Bu2 vss u2 I = 0.25m*(-tanh(20*v(q4,vss))*tanh(20*v(q5,vss)) - v(u2,vss))
Bu3 vss u3 I = 0.25m*(-tanh(20*v(q5,vss))*tanh(20*v(q6,vss)) - v(u3,vss))
Bu4 vss u4 I = 0.25m*(-tanh(20*v(q6,vss))*tanh(20*v(q7,vss)) - v(u4,vss))
Cu1 u1 vss 1f
Cu2 u2 vss 1f
Cu3 u3 vss 1f
Cu4 u4 vss 1f
Ru1 u1 vss 1e12
Ru2 u2 vss 1e12
Ru3 u3 vss 1e12
Ru4 u4 vss 1e12

* CML OUTPUTS
Vhigh vcc high 0.15
E1p o1p high u1 vss 0.15
E1n o1n high u1 vss -0.15
E2p o2p high u2 vss 0.15
E2n o2n high u2 vss -0.15
E3p o3p high u3 vss 0.15
E3n o3n high u3 vss -0.15
E4p o4p high u4 vss 0.15
E4n o4n high u4 vss -0.15
R1p o1p u1p 50
R1n o1n u1n 50
R2p o2p u2p 50
R2n o2n u2n 50
R3p o3p u3p 50
R3n o3n u3n 50
R4p o4p u4p 50
R4n o4n u4n 50
.ends pd
