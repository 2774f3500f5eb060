cp_cm_tran: integrator common mode from power-up, held, and running at the pump's locked duty
.include ../spice/cp.spice

* SUPPLIES AND BIAS
vcc vcc 0 pwl(0 0 0.2n {vcc})
vdd vdd 0 pwl(0 0 0.2n {vdd})
vss vss 0 0
vbench bench 0 pwl(0 0 0.2n {vcc})
iiref bench iref pwl(0 0 0.2n 100u)
xbias iref vbn vcc vss bias

* PUMP INPUTS
* One 50 ps pulse per MSB transition of PRBS7 PAM4, 64 in 127 symbols, repeated. The
* transitions are those of gray_symbols(prbs7(254)) in klorx/prbs.py.
* U2 follows U1 by half a UI, U3 follows U2 and U4 follows U3, so U1 and U4 together
* sink from intp as much charge as U2 and U3 sink from intn, and each node loses rho I.
.subckt transitions out delay=0
vpattern out 0 pwl(
+ 0 0 5p 0 25p 1 55p 1 75p 0 305p 0 325p 1 355p 1 375p 0 405p 0 425p 1 455p 1 475p 0 605p 0 625p 1
+ 655p 1 675p 0 705p 0 725p 1 755p 1 775p 0 905p 0 925p 1 955p 1 975p 0 1105p 0 1125p 1 1155p 1
+ 1175p 0 1205p 0 1225p 1 1255p 1 1275p 0 1405p 0 1425p 1 1455p 1 1475p 0 1505p 0 1525p 1 1555p 1
+ 1575p 0 1605p 0 1625p 1 1655p 1 1675p 0 1705p 0 1725p 1 1755p 1 1775p 0 1905p 0 1925p 1 1955p 1
+ 1975p 0 2005p 0 2025p 1 2055p 1 2075p 0 2405p 0 2425p 1 2455p 1 2475p 0 2505p 0 2525p 1 2555p 1
+ 2575p 0 2705p 0 2725p 1 2755p 1 2775p 0 3005p 0 3025p 1 3055p 1 3075p 0 3205p 0 3225p 1 3255p 1
+ 3275p 0 3305p 0 3325p 1 3355p 1 3375p 0 3405p 0 3425p 1 3455p 1 3475p 0 3605p 0 3625p 1 3655p 1
+ 3675p 0 3705p 0 3725p 1 3755p 1 3775p 0 3805p 0 3825p 1 3855p 1 3875p 0 4105p 0 4125p 1 4155p 1
+ 4175p 0 4205p 0 4225p 1 4255p 1 4275p 0 4505p 0 4525p 1 4555p 1 4575p 0 4705p 0 4725p 1 4755p 1
+ 4775p 0 4905p 0 4925p 1 4955p 1 4975p 0 5105p 0 5125p 1 5155p 1 5175p 0 5205p 0 5225p 1 5255p 1
+ 5275p 0 5305p 0 5325p 1 5355p 1 5375p 0 5405p 0 5425p 1 5455p 1 5475p 0 5505p 0 5525p 1 5555p 1
+ 5575p 0 5605p 0 5625p 1 5655p 1 5675p 0 5705p 0 5725p 1 5755p 1 5775p 0 6405p 0 6425p 1 6455p 1
+ 6475p 0 7005p 0 7025p 1 7055p 1 7075p 0 7105p 0 7125p 1 7155p 1 7175p 0 7605p 0 7625p 1 7655p 1
+ 7675p 0 7805p 0 7825p 1 7855p 1 7875p 0 8205p 0 8225p 1 8255p 1 8275p 0 8305p 0 8325p 1 8355p 1
+ 8375p 0 8405p 0 8425p 1 8455p 1 8475p 0 8505p 0 8525p 1 8555p 1 8575p 0 8805p 0 8825p 1 8855p 1
+ 8875p 0 9205p 0 9225p 1 9255p 1 9275p 0 9405p 0 9425p 1 9455p 1 9475p 0 9505p 0 9525p 1 9555p 1
+ 9575p 0 9805p 0 9825p 1 9855p 1 9875p 0 9905p 0 9925p 1 9955p 1 9975p 0 10005p 0 10025p 1 10055p 1
+ 10075p 0 10205p 0 10225p 1 10255p 1 10275p 0 10405p 0 10425p 1 10455p 1 10475p 0 10705p 0 10725p 1
+ 10755p 1 10775p 0 10805p 0 10825p 1 10855p 1 10875p 0 10905p 0 10925p 1 10955p 1 10975p 0 11005p 0
+ 11025p 1 11055p 1 11075p 0 11105p 0 11125p 1 11155p 1 11175p 0 11305p 0 11325p 1 11355p 1 11375p 0
+ 11805p 0 11825p 1 11855p 1 11875p 0 11905p 0 11925p 1 11955p 1 11975p 0 12005p 0 12025p 1 12055p 1
+ 12075p 0 12405p 0 12425p 1 12455p 1 12475p 0 12700p 0
+ r=0) td={delay}
.ends transitions
xpat1 pat1 transitions delay=0
xpat2 pat2 transitions delay=50p
xpat3 pat3 transitions delay=100p
xpat4 pat4 transitions delay=150p
bu1p u1p 0 v=v(vcc)-0.3+0.3*v(pat1)
bu1n u1n 0 v=v(vcc)-0.3*v(pat1)
bu2p u2p 0 v=v(vcc)-0.3+0.3*v(pat2)
bu2n u2n 0 v=v(vcc)-0.3*v(pat2)
bu3p u3p 0 v=v(vcc)-0.3+0.3*v(pat3)
bu3n u3n 0 v=v(vcc)-0.3*v(pat3)
bu4p u4p 0 v=v(vcc)-0.3+0.3*v(pat4)
bu4n u4n 0 v=v(vcc)-0.3*v(pat4)

* HOLD, RESET AND TRIM
* CP_HOLD from power-up to 10 ns, PD_TRIM at code 0, CP_RST never asserted
vhold hold 0 pwl(0 0 0.2n {vdd} 10n {vdd} 10.02n 0)
vrst rst 0 0
xcp u1p u1n u2p u2n u3p u3n u4p u4n rst hold vss vss vss vss vss ctlp ctln vcc vdd vss vbn cp
xwctlp ctlp vss cparasitic C=20f
xwctln ctln vss cparasitic C=20f

.options method=gear
.control
tran 2p 36n 0 5p uic
if time[length(time) - 1] < 35.99e-9
  echo "cp_cm_tran: the transient stopped early"
  quit 1
end
let cm = (v(xcp.intp) + v(xcp.intn)) / 2
let diff = v(xcp.intp) - v(xcp.intn)

* HELD
* Level over the last ns of hold, and the last time after the supply ramp that the
* common mode is more than 5 mV off it
meas tran vcc_level avg v(vcc) from=9n to=10n
meas tran cm_held avg cm from=9n to=10n
let cm_held_below_vcc_v = vcc_level - cm_held
let outside = (abs(cm - cm_held) gt 5e-3) * (time lt 10e-9) * time
let settle_powerup_ns = (vecmax(outside) - 0.2e-9) * 1e9

* RUNNING
* Level over the last whole pattern, its step from held and the extremes after release
meas tran cm_run avg cm from=23.3n to=36n
meas tran cm_low min cm from=10n to=36n
meas tran cm_high max cm from=10n to=36n
meas tran wander_low min cm from=23.3n to=36n
meas tran wander_high max cm from=23.3n to=36n
let cm_step_mv = (cm_run - cm_held) * 1e3
let cm_dip_mv = (cm_low - cm_held) * 1e3
let cm_overshoot_mv = (cm_high - cm_held) * 1e3
let cm_wander_mv = (wander_high - wander_low) * 1e3

* DIFFERENTIAL
* Move from held to the last pattern, and slope while held and over the last pattern
meas tran diff_held avg diff from=9n to=10n
meas tran diff_a avg diff from=5n to=7.5n
meas tran diff_b avg diff from=7.5n to=10n
meas tran diff_c avg diff from=23.3n to=29.65n
meas tran diff_d avg diff from=29.65n to=36n
let diff_step_mv = ((diff_c + diff_d) / 2 - diff_held) * 1e3
let diff_held_mv_ns = (diff_b - diff_a) * 1e3 / 2.5
let diff_run_mv_ns = (diff_d - diff_c) * 1e3 / 6.35

echo "cm_held_below_vcc_v = $&cm_held_below_vcc_v"
echo "settle_powerup_ns = $&settle_powerup_ns"
echo "cm_step_mv = $&cm_step_mv"
echo "cm_dip_mv = $&cm_dip_mv"
echo "cm_overshoot_mv = $&cm_overshoot_mv"
echo "cm_wander_mv = $&cm_wander_mv"
echo "diff_step_mv = $&diff_step_mv"
echo "diff_held_mv_ns = $&diff_held_mv_ns"
echo "diff_run_mv_ns = $&diff_run_mv_ns"

* SETTLING AFTER RELEASE
* The data pattern moves the running common mode by tens of mV, so it counts as
* settled from the last time it differs by more than 5 mV from one pattern later.
linearize cm
let span = length(time) - 6350
let now = cm[0, span - 1]
let later = cm[6350, span + 6349]
let moment = time[0, span - 1]
let outside = (abs(now - later) gt 5e-3) * (moment gt 10e-9) * moment
let settle_release_ns = vecmax(outside) * 1e9 - 10
if settle_release_ns < 0
  let settle_release_ns = 0
end
echo "settle_release_ns = $&settle_release_ns"
.endc
.end
