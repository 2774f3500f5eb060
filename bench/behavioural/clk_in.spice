* clk_in: behavioural stand-in for testbenches, never part of the signed-off lane

.subckt clk_in padp padn outp outn vcc vss vbn tdelay=11.5p
Bvtt vtt vss V = v(vcc,vss) - 0.5
Rtermp padp vtt 50
Rtermn padn vtt 50

* AMPLIFIER
Bamp vss amp I = 0.25m*(tanh(20*v(padp,padn)) - v(amp,vss))
Camp amp vss 1f
Ramp amp vss 1e12

* DELAY
Esend send vss amp vss 1
Tdelay send vss late vss z0=50 td={tdelay} rel=10
Rlate late vss 50

* CML OUTPUT
Vhigh vcc high 0.15
Eop op high late vss 0.15
Eon on high late vss -0.15
Rop op outp 50
Ron on outn 50
.ends clk_in
