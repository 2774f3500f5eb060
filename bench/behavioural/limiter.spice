* limiter: behavioural stand-in for testbenches, never part of the signed-off lane

.subckt limiter inp inn outp outn vcc vss vbn gain=20 tdelay=21.7p
Cinp inp vss 10f
Cinn inn vss 10f

* GAIN AND LIMIT
Blimit vss limit I = 0.25m*(tanh({gain/0.3}*v(inp,inn)) - v(limit,vss))   ; 4 ps edge
Climit limit vss 1f
Rlimit limit vss 1e12

* DELAY
Esend send vss limit vss 1
Tdelay send vss late vss z0=50 td={tdelay} rel=10
Rlate late vss 50

* CML OUTPUT
Vhigh vcc high 0.15
Eop op high late vss 0.15
Eon on high late vss -0.15
Rop op outp 50
Ron on outn 50
.ends limiter
