cp_tran: pump, integrator slope against phase error, ripple after the poles
.include corner.spice
.include cells.spice
.include ../spice/pd.spice
.include ../spice/cp.spice

.param tshift=62p

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vcccp vcccp 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vcc vbnref 0.5m
xqbias vbnref vbnref vbnref_e vss npn13G2 Nx=1
xrbias vbnref_e vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0
ebias vbn 0 vbnref 0 1

* CLOCK
vclkp clksp 0 pulse({vcc-0.3} {vcc} 0 20p 20p 30p 100p)
vclkn clksn 0 pulse({vcc} {vcc-0.3} 0 20p 20p 30p 100p)
xclkdrv clksp clksn clkp clkn vcc vss vbn pd_buf

* DATA
* PRBS7 as in pd_tran.
vdat dat 0 pwl(
+ 0 1 690p 1 710p -1 1290p -1 1310p 1 1390p 1 1410p -1 1890p -1 1910p 1 2090p 1 2110p -1 2490p -1
+ 2510p 1 2590p 1 2610p -1 2690p -1 2710p 1 2790p 1 2810p -1 3090p -1 3110p 1 3490p 1 3510p -1
+ 3690p -1 3710p 1 3790p 1 3810p -1 4090p -1 4110p 1 4190p 1 4210p -1 4290p -1 4310p 1 4490p 1
+ 4510p -1 4690p -1 4710p 1 4990p 1 5010p -1 5090p -1 5110p 1 5190p 1 5210p -1 5290p -1 5310p 1
+ 5390p 1 5410p -1 5590p -1 5610p 1 6090p 1 6110p -1 6190p -1 6210p 1 6290p 1 6310p -1 6690p -1
+ 6710p 1
+ ) td={tshift}
bdatp datsp 0 v={vcc-0.15+0.15*v(dat)}
bdatn datsn 0 v={vcc-0.15-0.15*v(dat)}
xdatdrv datsp datsn dp dn vcc vss vbn pd_buf

* DETECTOR AND PUMP
vrst rst 0 0
vhold hold 0 0
vtrim trim 0 0
xpd dp dn clkp clkn u1p u1n u2p u2n u3p u3n u4p u4n vcc vss vbn pd
xcp u1p u1n u2p u2n u3p u3n u4p u4n rst hold trim trim trim trim trim ctlp ctln vcccp vdd vss vbn cp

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
xps1 ctlp ctln vcc vss vbn psload
xps2 ctlp ctln vcc vss vbn psload
xps3 ctlp ctln vcc vss vbn psload
xps4 ctlp ctln vcc vss vbn psload
xps5 ctlp ctln vcc vss vbn psload
xps6 ctlp ctln vcc vss vbn psload

* WIRES
xw1 dp vss cparasitic C=10f
xw2 dn vss cparasitic C=10f
xw3 clkp vss cparasitic C=10f
xw4 clkn vss cparasitic C=10f
xw5 u1p vss cparasitic C=5f
xw6 u1n vss cparasitic C=5f
xw7 u2p vss cparasitic C=5f
xw8 u2n vss cparasitic C=5f
xw9 u3p vss cparasitic C=5f
xw10 u3n vss cparasitic C=5f
xw11 u4p vss cparasitic C=5f
xw12 u4n vss cparasitic C=5f
xw13 ctlp vss cparasitic C=30f
xw14 ctln vss cparasitic C=30f

* The integrator starts balanced at its locked common mode. Ripple is taken
* about the straight line through the window's end points.
.ic v(xcp.intp)={vcc-0.75} v(xcp.intn)={vcc-0.75}

.options method=gear reltol=1e-4
.control
* Same window as pd_tran: bits 17.5 to 66.5, 24 transitions, whole triwaves only.
* tnull is the null that pd_tran finds.
let tnull = 62e-12
let ui = 100e-12
let density = 24 / 49
let offsets = vector(3) - 1
let slopes = vector(3)
let index = 0
while index < 3
  let shift = tnull + offsets[index] * 0.1 * ui
  alterparam tshift = $&shift
  reset
  tran 2p 6.9n
  let start = 1.75e-9 + shift
  let stop = 6.65e-9 + shift
  let vint = v(xcp.intp) - v(xcp.intn)
  let vctl = v(ctlp) - v(ctln)
  meas tran int_start find vint at=$&start
  meas tran int_stop find vint at=$&stop
  let slopes[index] = (int_stop - int_start) / (stop - start)
  let slope_mv_ns = slopes[index] * 1e-6
  echo "int_slope_mv_per_ns_$&index = $&slope_mv_ns"
  meas tran ctl_start find vctl at=$&start
  meas tran ctl_stop find vctl at=$&stop
  let ctl_slope = (ctl_stop - ctl_start) / (stop - start)
  if index = 1
    let ctl_flat = vctl - ctl_start - ctl_slope * (time - start)
    let int_flat = vint - int_start - slopes[index] * (time - start)
    meas tran ctl_min min ctl_flat from=$&start to=$&stop
    meas tran ctl_max max ctl_flat from=$&start to=$&stop
    meas tran int_min min int_flat from=$&start to=$&stop
    meas tran int_max max int_flat from=$&start to=$&stop
    let cm = (v(xcp.intp) + v(xcp.intn)) / 2
    meas tran cm_min min cm from=$&start to=$&stop
    meas tran cm_max max cm from=$&start to=$&stop
    meas tran cp_supply avg i(vcccp) from=$&start to=$&stop
    meas tran ctl_cm avg v(ctlp) from=$&start to=$&stop
    let ripple_ctl_mv = (ctl_max - ctl_min) * 1e3
    let ripple_int_mv = (int_max - int_min) * 1e3
    let ripple_ui = (ctl_max - ctl_min) * 2
    let cm_swing_mv = (cm_max - cm_min) * 1e3
    meas tran vcc_level avg v(vcc) from=$&start to=$&stop
    let cm_below_vcc = vcc_level - (cm_max + cm_min) / 2
    let cp_ma = -cp_supply * 1e3
    set ripple_ctl_mv = "$&ripple_ctl_mv"
    set ripple_int_mv = "$&ripple_int_mv"
    set ripple_ui = "$&ripple_ui"
    set cm_swing_mv = "$&cm_swing_mv"
    set cm_below_vcc = "$&cm_below_vcc"
    set cp_ma = "$&cp_ma"
  end
  let slope_now = slopes[index]
  if index = 0
    set slope_early = "$&slope_now"
    set ctl_early = "$&ctl_slope"
  end
  if index = 2
    set slope_late = "$&slope_now"
    set ctl_late = "$&ctl_slope"
  end
  let index = index + 1
end

* Slope per UI of late data, against rho I / C with I = 261 uA and C = 1 pF
let per_ui = ($slope_late - $slope_early) / 0.2 * 1e-6
let expected = density * 261e-6 / 1e-12 * 1e-6
let c_effective_pf = density * 261e-6 / (per_ui * 1e6) * 1e12
* The loop time constant comes from the control slope, buffer gain included.
let ctl_per_ui = ($ctl_late - $ctl_early) / 0.2
let tau_loop_ui = 1 / (ctl_per_ui * 2) / ui
echo "int_slope_mv_per_ns_per_ui = $&per_ui"
echo "int_slope_expected_mv_per_ns_per_ui = $&expected"
echo "c_effective_pf = $&c_effective_pf"
echo "tau_loop_ui_at_kphi_2 = $&tau_loop_ui"
echo "ripple_int_mv = $ripple_int_mv"
echo "ripple_ctl_mv = $ripple_ctl_mv"
echo "ripple_ctl_ui_at_kphi_2 = $ripple_ui"
echo "int_cm_swing_mv = $cm_swing_mv"
echo "int_cm_below_vcc_v = $cm_below_vcc"
echo "cp_supply_ma = $cp_ma"
.endc
.end
