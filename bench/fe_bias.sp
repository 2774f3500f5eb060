bias cell: vbn and the unit tail current
.include corner.spice
.include cells.spice

* SUPPLIES AND REFERENCE
* DC values for the operating point, ramped from zero in 0.2 ns for the start-up
vcc vcc 0 dc {vcc} pwl(0 0 0.2n {vcc})
iref vcc iref dc 100u pwl(0 0 0.2n 100u)
xbias iref vbn vcc 0 bias

* UNIT TAIL PROBE
vprobe probe_v probe_c 0
vprobe_bias probe_v 0 dc 1.0 pwl(0 0 0.2n 1.0)
xprobe probe_c vbn probe_e 0 npn13G2 Nx=1
xrprobe probe_e 0 0 rppd w=1e-6 l=0.5e-6 m=1 b=0

* LANE TAIL LOAD
* 42 tails of 8 units stand for the 168 mA of tails in the lane.
.subckt tail8 c b vss
xq c b e vss npn13G2 Nx=8
xr e vss vss rppd w=8e-6 l=0.5e-6 m=1 b=0
.ends
vload vload_s 0 dc 1.0 pwl(0 0 0.2n 1.0)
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
iload_step vbn 0 pulse(0 100u 80n 100p 100p 20n 200n)
iac 0 vbn dc 0 ac 1

.options klu
.control
op
let i_unit_ma = i(vprobe)*1e3
let i_bias_ma = -i(vcc)*1e3 - 0.1
let i_load_ma = i(vload_meas)*1e3
let vbn_v = v(vbn)
let unit_c_v = v(xbias.unit_c)
let copy_v = v(xbias.copy)
print vbn_v i_unit_ma i_load_ma i_bias_ma unit_c_v copy_v
* Start-up once started: Q7 active, Q5 off
let startup_q7_vce_v = v(xbias.su_c) - v(xbias.su_e)
let startup_q5_vbe_v = v(xbias.su) - v(xbias.unit_c)
print startup_q7_vce_v startup_q5_vbe_v

* IMPEDANCE
* vbn against a current into it, with every tail of the load on
ac dec 40 10meg 20g
let z = abs(v(vbn))
meas ac z_peak_ohm max z
meas ac z_5g_ohm find z at=5g
meas ac z_10g_ohm find z at=10g

* START-UP
* From zero with the supplies ramped. Settled means the last time off the level before the load step.
tran 5p 120n 0 10p uic
meas tran vbn_final avg v(vbn) from=76n to=80n
meas tran load_final avg i(vload_meas) from=76n to=80n
meas tran vbn_peak max v(vbn) from=0 to=20n
let vbn_off5 = time * (abs(v(vbn) / vbn_final - 1) gt 0.05) * (time lt 80n)
let vbn_off05 = time * (abs(v(vbn) / vbn_final - 1) gt 0.005) * (time lt 80n)
let load_off1 = time * (abs(i(vload_meas) / load_final - 1) gt 0.01) * (time lt 80n)
let vbn_settle5_ns = vecmax(vbn_off5) * 1e9
let vbn_settle_ns = vecmax(vbn_off05) * 1e9
let load_settle1_ns = vecmax(load_off1) * 1e9
let vbn_overshoot_pct = (vbn_peak / vbn_final - 1) * 100
echo "vbn_settle5_ns = $&vbn_settle5_ns"
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "load_settle1_ns = $&load_settle1_ns"
echo "vbn_overshoot_pct = $&vbn_overshoot_pct"

* LOAD STEP
* 100 uA more base current from 80 to 100 ns
meas tran vbn_before find v(vbn) at=79n
meas tran vbn_step_min min v(vbn) from=80n to=85n
meas tran vbn_step_max max v(vbn) from=100n to=105n
meas tran vbn_settled find v(vbn) at=99n
let droop_mv = (vbn_before - vbn_step_min)*1e3
let step_mv = (vbn_before - vbn_settled)*1e3
print droop_mv step_mv
.endc
.end
