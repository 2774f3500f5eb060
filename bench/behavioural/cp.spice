* cp: behavioural stand-in for testbenches, never part of the signed-off lane

* U1 and U4 high pull ctlp - ctln down (clock earlier), U2 and U3 high push it up at the same rate.
* The trim adds itrim per code step, two's complement on trim4..trim0, positive code pushing the control up.
* Hold stops the trim current as well as the pump, so the integrator stays put during kick calibration.
.subckt cp u1p u1n u2p u2n u3p u3n u4p u4n rst hold trim0 trim1 trim2 trim3 trim4 ctlp ctln vcc vdd vss vbn
+ ipump=250u itrim=2.5u cint=1p tpole=560p vrail=0.8
Cu1p u1p vss 10f
Cu1n u1n vss 10f
Cu2p u2p vss 10f
Cu2n u2n vss 10f
Cu3p u3p vss 10f
Cu3n u3n vss 10f
Cu4p u4p vss 10f
Cu4n u4n vss 10f

* CMOS CONTROLS
Brun run vss V = 0.5*(1 - tanh(20*(v(hold,vss) - 0.5*v(vdd,vss))))
Breset reset vss V = 0.5*(1 + tanh(20*(v(rst,vss) - 0.5*v(vdd,vss))))
Bcode code vss V = 
+   0.5*(1 + tanh(20*(v(trim0,vss) - 0.5*v(vdd,vss))))
+ + 1*(1 + tanh(20*(v(trim1,vss) - 0.5*v(vdd,vss))))
+ + 2*(1 + tanh(20*(v(trim2,vss) - 0.5*v(vdd,vss))))
+ + 4*(1 + tanh(20*(v(trim3,vss) - 0.5*v(vdd,vss))))
+ - 8*(1 + tanh(20*(v(trim4,vss) - 0.5*v(vdd,vss))))

* PUMP
Bpump pump vss V = v(run,vss)*({ipump}*0.5*(
+   (1 + tanh(20*v(u2p,u2n)))
+ + (1 + tanh(20*v(u3p,u3n)))
+ - (1 + tanh(20*v(u1p,u1n)))
+ - (1 + tanh(20*v(u4p,u4n)))) + {itrim}*v(code,vss))

* The pump current fades out near vrail, as the real pump saturates at its rails.
Bcharge intn intp I = max(v(pump,vss), 0)*0.5*(1 - tanh(20*(v(intp,intn) - {vrail})))
+ + min(v(pump,vss), 0)*0.5*(1 + tanh(20*(v(intp,intn) + {vrail})))

* INTEGRATOR
Cint intp intn {cint}
Cintp intp vss 20f
Cintn intn vss 20f
Rleak intp intn 1e9
Bshort intp intn I = 10m*v(reset,vss)*v(intp,intn)

* Common mode is held at vcc - 1.1 V by equal currents into both nodes.
Bcmp vss intp I = 0.1m*(v(vcc,vss) - 1.1 - 0.5*(v(intp,vss) + v(intn,vss)))
Bcmn vss intn I = 0.1m*(v(vcc,vss) - 1.1 - 0.5*(v(intp,vss) + v(intn,vss)))

* TWO POLES
Bpole1 vss pole1 I = {1p/tpole}*(v(intp,intn) - v(pole1,vss))
Cpole1 pole1 vss 1p
Bpole2 vss pole2 I = {1p/tpole}*(v(pole1,vss) - v(pole2,vss))
Cpole2 pole2 vss 1p

* BUFFER
Bctlp cp vss V = v(vcc,vss) - 1.1 + 0.5*v(pole2,vss)
Bctln cn vss V = v(vcc,vss) - 1.1 - 0.5*v(pole2,vss)
Rctlp cp ctlp 10
Rctln cn ctln 10
.ends cp
