* cml2cmos at 1.25 Gb/s from a last-stage demux latch
.include corner.spice
.include cells.spice
.include ../spice/cmos_demux4.spice

.param ramp=40p swing=0.3 rsource=1k

* SUPPLIES AND BIAS FIXTURE
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vcc vbn 0.5m
xfixq vbn vbn fixture vss npn13G2 Nx=1
xfixr fixture vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0

* SOURCE
* Thevenin equivalent of a last-stage latch, 0.3 mA into 1 k, edges at 800p*k
vbits bits 0 pwl(
+ 0p 1 780p 1 820p -1 4780p -1 4820p 1 6380p 1 6420p -1 9580p -1 9620p 1 10380p 1 10420p -1
+ 11180p -1 11220p 1 11980p 1 12020p -1 14380p -1 14420p 1 17580p 1 17620p -1
+ )
bdp sdp 0 v={vcc}-{swing}/2+{swing}/2*v(bits)
bdn sdn 0 v={vcc}-{swing}/2-{swing}/2*v(bits)
rdp sdp sourcep {rsource}
rdn sdn sourcen {rsource}
vip sourcep inp 0
vin sourcen inn 0
xwp inp vss cparasitic C=10f
xwn inn vss cparasitic C=10f

* DEVICE UNDER TEST AND ITS LOAD
vmeas vcc vccdut 0
vmeasd vdd vdddut 0
xdut inp inn out vccdut vdddut vss vbn cml2cmos
xload out vdd vss cmos_demux4_load

.tran 2p 19200p

.control
let half = 0

* 200 MV A SIDE
alterparam swing=0.2
reset
run
let din = v(inp) - v(inn)
let half = v(vdd)[0] / 2
let isource = i(vip) + i(vin)
meas tran delay_rise_200 trig din val=0 rise=2 targ v(out) val=$&half rise=2
meas tran delay_fall_200 trig din val=0 fall=2 targ v(out) val=$&half fall=2
meas tran delay_rise_last_200 trig din val=0 rise=last targ v(out) val=$&half rise=last
meas tran delay_fall_last_200 trig din val=0 fall=last targ v(out) val=$&half fall=last
meas tran i_input_200 avg isource from=1.6n
meas tran i_vcc_200 avg i(vmeas) from=1.6n
meas tran i_vdd_200 avg i(vmeasd) from=1.6n

* 300 MV A SIDE
alterparam swing=0.3
reset
run
let din = v(inp) - v(inn)
let half = v(vdd)[0] / 2
let isource = i(vip) + i(vin)
meas tran delay_rise_300 trig din val=0 rise=2 targ v(out) val=$&half rise=2
meas tran delay_fall_300 trig din val=0 fall=2 targ v(out) val=$&half fall=2
meas tran delay_rise_last_300 trig din val=0 rise=last targ v(out) val=$&half rise=last
meas tran delay_fall_last_300 trig din val=0 fall=last targ v(out) val=$&half fall=last
meas tran i_input_300 avg isource from=1.6n
meas tran i_vcc_300 avg i(vmeas) from=1.6n
meas tran i_vdd_300 avg i(vmeasd) from=1.6n

* 400 MV A SIDE
alterparam swing=0.4
reset
run
let din = v(inp) - v(inn)
let half = v(vdd)[0] / 2
let isource = i(vip) + i(vin)
meas tran delay_rise_400 trig din val=0 rise=2 targ v(out) val=$&half rise=2
meas tran delay_fall_400 trig din val=0 fall=2 targ v(out) val=$&half fall=2
meas tran delay_rise_last_400 trig din val=0 rise=last targ v(out) val=$&half rise=last
meas tran delay_fall_last_400 trig din val=0 fall=last targ v(out) val=$&half fall=last
meas tran i_input_400 avg isource from=1.6n
meas tran i_vcc_400 avg i(vmeas) from=1.6n
meas tran i_vdd_400 avg i(vmeasd) from=1.6n
meas tran out_min min v(out) from=1.6n
meas tran out_max max v(out) from=1.6n
.endc
.end
