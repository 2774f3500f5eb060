* therm2gray: behavioural stand-in for testbenches, never part of the signed-off lane

.subckt therm2gray t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn vcc vss vbn tdelay=11.6p
Ct1p t1p vss 10f
Ct1n t1n vss 10f
Ct2p t2p vss 10f
Ct2n t2n vss 10f
Ct3p t3p vss 10f
Ct3n t3n vss 10f

* MSB = T2, LSB = T1 XOR T3
Bmsb vss msb I = 0.25m*(tanh(20*v(t2p,t2n)) - v(msb,vss))
Cmsb msb vss 1f
Rmsb msb vss 1e12
Blsb vss lsb I = 0.25m*(-tanh(20*v(t1p,t1n))*tanh(20*v(t3p,t3n)) - v(lsb,vss))
Clsb lsb vss 1f
Rlsb lsb vss 1e12

* DELAY
Esendm sendm vss msb vss 1
Tmsb sendm vss latem vss z0=50 td={tdelay} rel=10
Rlatem latem vss 50
Esendl sendl vss lsb vss 1
Tlsb sendl vss latel vss z0=50 td={tdelay} rel=10
Rlatel latel vss 50

* CML OUTPUTS
Vhigh vcc high 0.15
Emp mp high latem vss 0.15
Emn mn high latem vss -0.15
Elp lp high latel vss 0.15
Eln ln high latel vss -0.15
Rmp mp msbp 50
Rmn mn msbn 50
Rlp lp lsbp 50
Rln ln lsbn 50
.ends therm2gray
