cp_trim: reference settling and trim current after the supply ramp
.include corner.spice
.include cells.spice

* SUPPLIES AND BIAS
* Ramped from zero in 0.2 ns with the reference current, as in the lane and pd benches
vcc vcc 0 pwl(0 0 0.2n {vcc})
vdd vdd 0 pwl(0 0 0.2n {vdd})
vss vss 0 0
vbench bench 0 pwl(0 0 0.2n {vcc})
iiref bench iref pwl(0 0 0.2n 100u)
xbias iref vbn vcc vss bias

* TRIM DACS
* One DAC a code (-16, -9, 0, +15), outputs held at the integrator's common mode
.param vint={vcc-0.75}
vintp intp 0 pwl(0 0 0.2n {vint})
vintn intn 0 pwl(0 0 0.2n {vint})
vpm16 intp pm16 0
vnm16 intn nm16 0
xm16 vss vss vss vss vdd vcc vdd vss vbn pm16 nm16 cp_trim
vpm9 intp pm9 0
vnm9 intn nm9 0
xm9 vdd vdd vdd vss vdd vcc vdd vss vbn pm9 nm9 cp_trim
vp0 intp p0 0
vn0 intn n0 0
xz vss vss vss vss vss vcc vdd vss vbn p0 n0 cp_trim
vpp15 intp pp15 0
vnp15 intn np15 0
xp15 vdd vdd vdd vdd vss vcc vdd vss vbn pp15 np15 cp_trim

.options method=gear
.control
tran 5p 60n 0 10p uic

* SETTLING
* Last time that nref, and vbn for comparison, lies more than 0.5 % from its value at 60 ns
meas tran nref_final avg v(xz.nref) from=58n to=60n
meas tran vbn_final avg v(vbn) from=58n to=60n
meas tran nref_3ns find v(xz.nref) at=3n
let nref_late = time * (abs(v(xz.nref) / nref_final - 1) gt 0.005)
let vbn_late = time * (abs(v(vbn) / vbn_final - 1) gt 0.005)
let nref_settle_ns = vecmax(nref_late) * 1e9
let vbn_settle_ns = vecmax(vbn_late) * 1e9
let nref_error_3ns_pct = (nref_3ns / nref_final - 1) * 100
echo "nref_v = $&nref_final"
echo "nref_settle_ns = $&nref_settle_ns"
echo "nref_error_3ns_pct = $&nref_error_3ns_pct"
echo "vbn_settle_ns = $&vbn_settle_ns"

* TRIM CURRENT
* The sink on intn less the sink on intp, averaged over 1 ns
let im16 = i(vnm16) - i(vpm16)
let im9 = i(vnm9) - i(vpm9)
let i0 = i(vn0) - i(vp0)
let ip15 = i(vnp15) - i(vpp15)
meas tran trim_minus_16_4ns avg im16 from=3.5n to=4.5n
meas tran trim_minus_16_20ns avg im16 from=19.5n to=20.5n
meas tran trim_minus_9_4ns avg im9 from=3.5n to=4.5n
meas tran trim_minus_9_20ns avg im9 from=19.5n to=20.5n
meas tran trim_0_4ns avg i0 from=3.5n to=4.5n
meas tran trim_0_20ns avg i0 from=19.5n to=20.5n
meas tran trim_plus_15_4ns avg ip15 from=3.5n to=4.5n
meas tran trim_plus_15_20ns avg ip15 from=19.5n to=20.5n
let scale = 1e6
let trim_ua = trim_minus_16_4ns * scale
echo "trim_ua_code_minus_16_4ns = $&trim_ua"
let trim_ua = trim_minus_16_20ns * scale
echo "trim_ua_code_minus_16_20ns = $&trim_ua"
let trim_ua = trim_minus_9_4ns * scale
echo "trim_ua_code_minus_9_4ns = $&trim_ua"
let trim_ua = trim_minus_9_20ns * scale
echo "trim_ua_code_minus_9_20ns = $&trim_ua"
let trim_ua = trim_0_4ns * scale
echo "trim_ua_code_0_4ns = $&trim_ua"
let trim_ua = trim_0_20ns * scale
echo "trim_ua_code_0_20ns = $&trim_ua"
let trim_ua = trim_plus_15_4ns * scale
echo "trim_ua_code_plus_15_4ns = $&trim_ua"
let trim_ua = trim_plus_15_20ns * scale
echo "trim_ua_code_plus_15_20ns = $&trim_ua"
.endc
.end
