bias cell: vbn and the unit tail current
.include corner.spice
.include cells.spice

* SUPPLIES AND REFERENCE
vcc vcc 0 {vcc}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* UNIT TAIL PROBE
vprobe probe_v probe_c 0
vprobe_bias probe_v 0 1.0
xprobe probe_c vbn probe_e 0 npn13G2 Nx=1
xrprobe probe_e 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0

* LANE TAIL LOAD
* 42 tails of 8 units stand for the 168 mA of tails in the lane.
.subckt tail8 c b vss
xq c b e vss npn13G2 Nx=8
xr e vss vss rppd w=8e-6 l=0.5e-6 m=1 b=0
.ends
vload vload_s 0 1.0
vload_meas vload_s vload 0
xload1 vload vbn 0 tail8
xload2 vload vbn 0 tail8
xload3 vload vbn 0 tail8
xload4 vload vbn 0 tail8
xload5 vload vbn 0 tail8
xload6 vload vbn 0 tail8
xload7 vload vbn 0 tail8
xload8 vload vbn 0 tail8
xload9 vload vbn 0 tail8
xload10 vload vbn 0 tail8
xload11 vload vbn 0 tail8
xload12 vload vbn 0 tail8
xload13 vload vbn 0 tail8
xload14 vload vbn 0 tail8
xload15 vload vbn 0 tail8
xload16 vload vbn 0 tail8
xload17 vload vbn 0 tail8
xload18 vload vbn 0 tail8
xload19 vload vbn 0 tail8
xload20 vload vbn 0 tail8
xload21 vload vbn 0 tail8
xload22 vload vbn 0 tail8
xload23 vload vbn 0 tail8
xload24 vload vbn 0 tail8
xload25 vload vbn 0 tail8
xload26 vload vbn 0 tail8
xload27 vload vbn 0 tail8
xload28 vload vbn 0 tail8
xload29 vload vbn 0 tail8
xload30 vload vbn 0 tail8
xload31 vload vbn 0 tail8
xload32 vload vbn 0 tail8
xload33 vload vbn 0 tail8
xload34 vload vbn 0 tail8
xload35 vload vbn 0 tail8
xload36 vload vbn 0 tail8
xload37 vload vbn 0 tail8
xload38 vload vbn 0 tail8
xload39 vload vbn 0 tail8
xload40 vload vbn 0 tail8
xload41 vload vbn 0 tail8
xload42 vload vbn 0 tail8
iload_step vbn 0 pulse(0 100u 20n 100p 100p 20n 100n)

.control
op
let i_unit_ma = i(vprobe)*1e3
let i_bias_ma = -i(vcc)*1e3 - 0.1
let i_load_ma = i(vload_meas)*1e3
let vbn_v = v(vbn)
let unit_c_v = v(xbias.unit_c)
let copy_v = v(xbias.copy)
print vbn_v i_unit_ma i_load_ma i_bias_ma unit_c_v copy_v
tran 20p 60n
meas tran vbn_before find v(vbn) at=19n
meas tran vbn_step_min min v(vbn) from=20n to=25n
meas tran vbn_step_max max v(vbn) from=40n to=45n
meas tran vbn_settled find v(vbn) at=39n
let droop_mv = (vbn_before - vbn_step_min)*1e3
let step_mv = (vbn_before - vbn_settled)*1e3
print droop_mv step_mv
.endc
.end
