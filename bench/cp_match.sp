cp_match: pump unit current and the match of U2 + U3 against U1 + U4, held at DC

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
vbench bench 0 {vcc}
iiref bench iref 100u
xbias iref vbn vcc vss bias

* PUMP
* A switch steers its tail to its output while its select source is 1, and the outputs
* sit at the integrator's locked common mode. For a mismatch sample, corner.spice takes
* the kit's *_mismatch sections and an .option seed, as the sign-off headers do.
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
bu1p u1p 0 v=v(vcc)-0.15+0.15*(2*v(sel1)-1)
bu1n u1n 0 v=v(vcc)-0.15-0.15*(2*v(sel1)-1)
bu2p u2p 0 v=v(vcc)-0.15+0.15*(2*v(sel2)-1)
bu2n u2n 0 v=v(vcc)-0.15-0.15*(2*v(sel2)-1)
bu3p u3p 0 v=v(vcc)-0.15+0.15*(2*v(sel3)-1)
bu3n u3n 0 v=v(vcc)-0.15-0.15*(2*v(sel3)-1)
bu4p u4p 0 v=v(vcc)-0.15+0.15*(2*v(sel4)-1)
bu4n u4n 0 v=v(vcc)-0.15-0.15*(2*v(sel4)-1)
vselh selh 0 0
bhold hold 0 v=v(vdd)*v(selh)
vintp intp 0 {vcc-0.75}
vintn intn 0 {vcc-0.75}
xcp u1p u1n u2p u2n u3p u3n u4p u4n hold intp intn vcc vdd vss vbn cp_pump

.options noopiter
.control
* U1 to U4 alone, then all four on with hold asserted
alter vsel1 dc = 1
op
let current = -i(vintp) * 1e6
set u1 = "$&current"
alter vsel1 dc = 0
alter vsel2 dc = 1
op
let current = -i(vintn) * 1e6
set u2 = "$&current"
alter vsel2 dc = 0
alter vsel3 dc = 1
op
let current = -i(vintn) * 1e6
set u3 = "$&current"
alter vsel3 dc = 0
alter vsel4 dc = 1
op
let current = -i(vintp) * 1e6
set u4 = "$&current"
alter vsel1 dc = 1
alter vsel2 dc = 1
alter vsel3 dc = 1
alter vselh dc = 1
op
let pump_held_na = max(abs(i(vintp)), abs(i(vintn))) * 1e9

let pump_unit_ua = ($u1 + $u2 + $u3 + $u4) / 4
let pump_match_ua = $u2 + $u3 - $u1 - $u4
echo "pump_u1_ua = $u1"
echo "pump_u2_ua = $u2"
echo "pump_u3_ua = $u3"
echo "pump_u4_ua = $u4"
echo "pump_unit_ua = $&pump_unit_ua"
echo "pump_match_ua = $&pump_match_ua"
echo "pump_held_na = $&pump_held_na"
.endc
.end
