cp_dc: integrator DC load with the control path loaded
.include corner.spice
.include cells.spice
.include ../spice/cp.spice

.param isink=125u hold=1 u1=0 u2=0 u3=0

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vcc vbnref 0.5m
xqbias vbnref vbnref vbnref_e vss npn13G2 Nx=1
xrbias vbnref_e vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0
ebias vbn 0 vbnref 0 1

* PUMP INPUTS
* Held by default, so the pump tails all go to the dump.
vu1p u1p 0 {vcc-0.3+0.3*u1}
vu1n u1n 0 {vcc-0.3*u1}
vu2p u2p 0 {vcc-0.3+0.3*u2}
vu2n u2n 0 {vcc-0.3*u2}
vu3p u3p 0 {vcc-0.3+0.3*u3}
vu3n u3n 0 {vcc-0.3*u3}
vhold hold 0 {vdd*hold}
vrst rst 0 0
vtrim trim 0 0
xcp u1p u1n u2p u2n u3p u3n rst hold trim trim trim trim trim ctlp ctln vcc vdd vss vbn cp

* PUMP COPY
* A second pump with its outputs held at the locked common mode gives the
* switched currents directly.
xpumpcopy u1p u1n u2p u2n u3p u3n hold copyp copyn vcccopy vdd vss vbn cp_pump
vcccopy vcccopy 0 {vcc}
vcopyp copyp 0 {vcc*0.7}
vcopyn copyn 0 {vcc*0.7}

* AVERAGE PUMP CURRENT
* Equal sinks stand in for the pump's average current at rho = 0.5, so the
* common-mode sources run at their locked current.
isinkp xcp.intp 0 {isink}
isinkn xcp.intn 0 {isink}

* INTEGRATOR DIFFERENCE
* The current in vint is the differential leak that the pump must supply.
vint xcp.intp xcp.intn dc 0 ac 1

* PHASE SHIFTER STAND-IN
* Six steering pairs with 4 mA tails on ctlp and ctln.
.subckt psload ctlp ctln vcc vss vbn
xq1 ca ctlp tail vss npn13G2 Nx=4
xq2 cb ctln tail vss npn13G2 Nx=4
xr1 vcc ca vss rppd w=4e-6 l=1e-6 m=1 b=0
xr2 vcc cb vss rppd w=4e-6 l=1e-6 m=1 b=0
xq3 tail vbn tail_e vss npn13G2 Nx=8
xr3 tail_e vss vss rppd w=8e-6 l=0.5e-6 m=1 b=0
.ends psload
vccload vccload 0 {vcc}
xps1 ctlp ctln vccload vss vbn psload
xps2 ctlp ctln vccload vss vbn psload
xps3 ctlp ctln vccload vss vbn psload
xps4 ctlp ctln vccload vss vbn psload
xps5 ctlp ctln vccload vss vbn psload
xps6 ctlp ctln vccload vss vbn psload

.control
* A differential leak i moves the lock by 2 i / (rho I), with rho I = 125 uA.
let rho_i = 125e-6
dc vint -0.5 0.5 0.025
let control = v(ctlp) - v(ctln)
let leak = i(vint)
let sweep = v(xcp.intp) - v(xcp.intn)
meas dc int_centre find sweep when control=0
meas dc int_plus find sweep when control=0.25
meas dc int_minus find sweep when control=-0.25
meas dc leak_centre find leak when control=0
meas dc leak_plus find leak when control=0.25
meas dc leak_minus find leak when control=-0.25
let gain = 0.5 / (int_plus - int_minus)
let phase_centre = 2 * leak_centre / rho_i
let phase_plus = 2 * leak_plus / rho_i
let phase_minus = 2 * leak_minus / rho_i
let leak_ua_centre = leak_centre * 1e6
let leak_ua_plus = leak_plus * 1e6
let leak_ua_minus = leak_minus * 1e6
echo "buffer_gain = $&gain"
echo "leak_ua_centre = $&leak_ua_centre"
echo "leak_ua_plus_half_ui = $&leak_ua_plus"
echo "leak_ua_minus_half_ui = $&leak_ua_minus"
echo "leak_phase_ui_centre = $&phase_centre"
echo "leak_phase_ui_plus_half_ui = $&phase_plus"
echo "leak_phase_ui_minus_half_ui = $&phase_minus"

* Centre point
alter vint dc = $&int_centre
op
let intcm = (v(xcp.intp) + v(xcp.intn)) / 2
let intcm_below_vcc = v(vcc) - intcm
let ctlcm_below_vcc = v(vcc) - (v(ctlp) + v(ctln)) / 2
let cp_vcc_ma = (-i(vcc) - 2 * 125e-6) * 1e3
let cp_vdd_ua = -i(vdd) * 1e6
echo "intp_v = $&v(xcp.intp)"
echo "intn_v = $&v(xcp.intn)"
echo "int_cm_below_vcc_v = $&intcm_below_vcc"
echo "ctl_cm_below_vcc_v = $&ctlcm_below_vcc"
echo "ctlp_v = $&v(ctlp)"
echo "ctln_v = $&v(ctln)"
echo "vcc_ma = $&cp_vcc_ma"
echo "vdd_ua = $&cp_vdd_ua"

* Poles and buffer from the integrator to the control, at the centre. At low
* frequency the phase gives the sum of the time constants.
ac dec 20 1e6 1e11
let response = (v(ctlp) - v(ctln))
let magnitude = abs(response)
let low = magnitude[0]
meas ac pole_3db when magnitude=$&low*0.7071 fall=1
meas ac phase_20m find vp(response) at=20e6
let delay_ns = -phase_20m / (2 * pi * 20e6) * 1e9
let pole_3db_mhz = pole_3db * 1e-6
echo "poles_3db_mhz = $&pole_3db_mhz"
echo "poles_delay_ns = $&delay_ns"

* Pump currents, one switch on at a time
alterparam hold = 0
alterparam u1 = 1
reset
op
let pump_u1 = -i(vcopyp)
set pump_u1 = "$&pump_u1"
alterparam u1 = 0
alterparam u2 = 1
reset
op
let pump_u2 = -i(vcopyn)
set pump_u2 = "$&pump_u2"
alterparam u2 = 0
alterparam u3 = 1
reset
op
let pump_u3 = -i(vcopyp)
let pump_u1_ua = $pump_u1 * 1e6
let pump_u2_ua = $pump_u2 * 1e6
let pump_u3_ua = pump_u3 * 1e6
let ratio_error = ($pump_u1 + pump_u3 - $pump_u2) / $pump_u2
echo "pump_u1_ua = $&pump_u1_ua"
echo "pump_u2_ua = $&pump_u2_ua"
echo "pump_u3_ua = $&pump_u3_ua"
echo "pump_ratio_error = $&ratio_error"

* Held with no pump current, as before lock
alterparam u3 = 0
alterparam hold = 1
alterparam isink = 0
reset
op
let idlecm_below_vcc = v(vcc) - (v(xcp.intp) + v(xcp.intn)) / 2
echo "int_cm_below_vcc_idle_v = $&idlecm_below_vcc"
.endc
.end
