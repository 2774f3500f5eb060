cp_dc: integrator leak, common mode and trim steps with the lane's control path as the load
.include ../spice/cp.spice
.include ../spice/ps.spice

* SUPPLIES AND BIAS
vcc vcc 0 pwl(0 0 0.5n {vcc})
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0
vbench bench 0 pwl(0 0 0.5n {vcc})
iiref bench iref pwl(0 0 0.5n 100u)
xbias iref vbn vcc vss bias

* PUMP INPUTS
* Every switch steers its tail to the dump, and equal sinks carry the pump's locked
* average, rho I a side, so the common-mode sources run at their locked current. A
* switch that conducts has its tail below it and adds no conductance worth counting,
* while a pair held half-steered would add its full Early conductance, which the
* circuit never shows. U1 alone is switched on at 268 ns, which gives the unit current.
vunit unit 0 pwl(0 -0.4 268n -0.4 268.1n 0.4)
bu1p u1p 0 v=v(vcc)-0.15+v(unit)/2
bu1n u1n 0 v=v(vcc)-0.15-v(unit)/2
bu2p u2p 0 v=v(vcc)-0.35
bu2n u2n 0 v=v(vcc)
bu3p u3p 0 v=v(vcc)-0.35
bu3n u3n 0 v=v(vcc)
bu4p u4p 0 v=v(vcc)-0.35
bu4n u4n 0 v=v(vcc)
vhold hold 0 0
isinkp xcp.intp 0 pwl(0 0 0.5n 130u)
isinkn xcp.intn 0 pwl(0 0 0.5n 130u)
vrst rst 0 0

* TRIM CODE
* Every code from -16 up to 15, each held 2 ns from 200 ns on, then code 0 again
vt0 trim0 0 pwl(0 0 202n 0 202.1n {vdd} 204n {vdd} 204.1n 0 206n 0 206.1n {vdd} 208n {vdd} 208.1n 0
+ 210n 0 210.1n {vdd} 212n {vdd} 212.1n 0 214n 0 214.1n {vdd} 216n {vdd} 216.1n 0 218n 0
+ 218.1n {vdd} 220n {vdd} 220.1n 0 222n 0 222.1n {vdd} 224n {vdd} 224.1n 0 226n 0 226.1n {vdd}
+ 228n {vdd} 228.1n 0 230n 0 230.1n {vdd} 232n {vdd} 232.1n 0 234n 0 234.1n {vdd} 236n {vdd}
+ 236.1n 0 238n 0 238.1n {vdd} 240n {vdd} 240.1n 0 242n 0 242.1n {vdd} 244n {vdd} 244.1n 0 246n 0
+ 246.1n {vdd} 248n {vdd} 248.1n 0 250n 0 250.1n {vdd} 252n {vdd} 252.1n 0 254n 0 254.1n {vdd}
+ 256n {vdd} 256.1n 0 258n 0 258.1n {vdd} 260n {vdd} 260.1n 0 262n 0 262.1n {vdd} 264n {vdd}
+ 264.1n 0)
vt1 trim1 0 pwl(0 0 204n 0 204.1n {vdd} 208n {vdd} 208.1n 0 212n 0 212.1n {vdd} 216n {vdd} 216.1n 0
+ 220n 0 220.1n {vdd} 224n {vdd} 224.1n 0 228n 0 228.1n {vdd} 232n {vdd} 232.1n 0 236n 0
+ 236.1n {vdd} 240n {vdd} 240.1n 0 244n 0 244.1n {vdd} 248n {vdd} 248.1n 0 252n 0 252.1n {vdd}
+ 256n {vdd} 256.1n 0 260n 0 260.1n {vdd} 264n {vdd} 264.1n 0)
vt2 trim2 0 pwl(0 0 208n 0 208.1n {vdd} 216n {vdd} 216.1n 0 224n 0 224.1n {vdd} 232n {vdd} 232.1n 0
+ 240n 0 240.1n {vdd} 248n {vdd} 248.1n 0 256n 0 256.1n {vdd} 264n {vdd} 264.1n 0)
vt3 trim3 0 pwl(0 0 216n 0 216.1n {vdd} 232n {vdd} 232.1n 0 248n 0 248.1n {vdd} 264n {vdd} 264.1n 0)
vt4 trim4 0 pwl(0 0 200n 0 200.1n {vdd} 232n {vdd} 232.1n 0)
xcp u1p u1n u2p u2n u3p u3n u4p u4n rst hold trim0 trim1 trim2 trim3 trim4 ctlp ctln vcc vdd vss vbn cp

* INTEGRATOR DIFFERENCE
* The current in vint is the differential leak that the pump must supply. After
* 100 ns for the common-mode loop to settle from power-up, levels of 0, +-0.15, +-0.3
* and +-0.45 V are held 8 ns each, then a 10 ns ramp gives the capacitance.
vint xcp.intp xcp.intn pwl(0 0 100n 0 102n 0.15 110n 0.15 112n -0.15 120n -0.15 122n 0.3 130n 0.3 132n -0.3
+ 140n -0.3 142n 0.45 150n 0.45 152n -0.45 160n -0.45 162n 0.45 170n 0.45 180n -0.45 188n -0.45 190n 0)

* PHASE SHIFTER
* The lane's six cells with the kick off and the clock input held.
vckp ckp 0 pwl(0 0 0.5n {vcc-0.1})
vckn ckn 0 pwl(0 0 0.5n {vcc-0.4})
xps ckp ckn psp psn ctlp ctln vss vcc vcc vss vbn ps
xwctlp ctlp vss cparasitic C=20f
xwctln ctln vss cparasitic C=20f
xwpsp psp vss cparasitic C=10f
xwpsn psn vss cparasitic C=10f

.options method=gear
.control
tran 5p 272n 0 10p uic

* Pump unit current from U1 alone against code 0, and rho I at the transition
* density of PRBS7 PAM4's MSB, 0.49
meas tran unit_on avg i(vint) from=270n to=272n
meas tran unit_off avg i(vint) from=266n to=268n
let pump_unit = 2 * abs(unit_on - unit_off)
let rho_i = 0.49 * pump_unit
let pump_unit_ua = pump_unit * 1e6
echo "pump_unit_ua = $&pump_unit_ua"

* Levels, averaged over the last 2 ns of each
let control = v(ctlp) - v(ctln)
let leak = i(vint)
compose ends values 100e-9 110e-9 120e-9 130e-9 140e-9 150e-9 160e-9
let levels = vector(7)
let leaks = vector(7)
let settle = vector(7)
let index = 0
while index < 7
  let stop = ends[index]
  let from = stop - 2e-9
  let mid = stop - 1e-9
  meas tran level avg control from=$&from to=$&stop
  meas tran current avg leak from=$&from to=$&stop
  meas tran early avg leak from=$&from to=$&mid
  meas tran late avg leak from=$&mid to=$&stop
  let levels[index] = level
  let leaks[index] = current
  let settle[index] = abs(late - early)
  let current_ua = current * 1e6
  echo "level $&index control $&level leak_ua $&current_ua"
  let index = index + 1
end
meas tran int_cm avg v(xcp.intp) from=98n to=100n
meas tran int_cmn avg v(xcp.intn) from=98n to=100n
meas tran vcc_level avg v(vcc) from=98n to=100n
meas tran ctl_cm avg v(ctlp) from=98n to=100n
let int_cm_below_vcc = vcc_level - (int_cm + int_cmn) / 2
let ctl_cm_below_vcc = vcc_level - ctl_cm
let ctl_centre_mv = levels[0] * 1e3
let settle_na = vecmax(settle) * 1e9
echo "int_cm_below_vcc_v = $&int_cm_below_vcc"
echo "ctl_cm_below_vcc_v = $&ctl_cm_below_vcc"
echo "ctl_centre_mv = $&ctl_centre_mv"
echo "leak_settle_na = $&settle_na"

* Capacitance a side from the ramp, 170 to 180 ns, leak taken out at its mean
meas tran ramp_current avg leak from=172n to=178n
let ramp_leak = (leaks[5] + leaks[6]) / 2
let int_c = abs(2 * (ramp_current - ramp_leak) / (0.9 / 10e-9))
let int_c_pf = int_c * 1e12
echo "int_c_pf = $&int_c_pf"

* Leak at the rail trips, +-0.6 UI = +-0.3 V of control at 2 UI/V. Half the
* difference between the two signs is taken, so that a slow common drift of the
* current cancels, and interpolated between the levels that bracket 0.3 V. The time
* constant is C V / (2 i) a side, and a leak i moves the lock by 2 i / (rho I).
let ctl_trip = 0.3
let ctl_inner = (levels[3] - levels[4]) / 2
let int_inner = 0.3
let leak_inner = (leaks[3] - leaks[4]) / 2
let ctl_outer = (levels[5] - levels[6]) / 2
let int_outer = 0.45
let leak_outer = (leaks[5] - leaks[6]) / 2
if ctl_inner > ctl_trip
  let ctl_outer = ctl_inner
  let int_outer = int_inner
  let leak_outer = leak_inner
  let ctl_inner = (levels[1] - levels[2]) / 2
  let int_inner = 0.15
  let leak_inner = (leaks[1] - leaks[2]) / 2
end
if ctl_outer < ctl_trip
  echo "cp_dc: the control never reaches 0.3 V"
  quit 1
end
let weight = (ctl_trip - ctl_inner) / (ctl_outer - ctl_inner)
let int_trip = int_inner + weight * (int_outer - int_inner)
let leak_trip = abs(leak_inner + weight * (leak_outer - leak_inner))
let tau = int_c * int_trip / (2 * leak_trip) * 1e9
let leak_ua = leak_trip * 1e6
let leak_phase = 2 * leak_trip / rho_i
let offset_ua = (leaks[1] + leaks[2] + leaks[3] + leaks[4] + leaks[5] + leaks[6]) / 6 * 1e6
let buffer_gain = (levels[3] - levels[4]) / 0.6
echo "buffer_gain = $&buffer_gain"
echo "int_v_trip = $&int_trip"
echo "leak_ua_trip = $&leak_ua"
echo "leak_common_ua = $&offset_ua"
echo "leak_tau_ns = $&tau"
echo "leak_phase_ui_trip = $&leak_phase"

* Trim steps at the centre. Each code's differential current, against code 0 at the
* end, moves the lock by 2 i / (rho I).
let trim = vector(32)
let index = 0
while index < 32
  let stop = 200e-9 + (index + 1) * 2e-9
  let from = stop - 1e-9
  meas tran current avg leak from=$&from to=$&stop
  let trim[index] = 2 * (current - unit_off) / rho_i
  let index = index + 1
end
let steps = vector(31)
let index = 0
while index < 31
  let steps[index] = trim[index + 1] - trim[index]
  let index = index + 1
end
let trim_low = trim[0]
let trim_high = trim[31]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let per_code = (trim_high - trim_low) / 31
echo "trim_ui_code_minus_16 = $&trim_low"
echo "trim_ui_code_plus_15 = $&trim_high"
echo "trim_ui_per_code = $&per_code"
echo "trim_step_min_ui = $&step_min"
echo "trim_step_max_ui = $&step_max"
.endc
.end
