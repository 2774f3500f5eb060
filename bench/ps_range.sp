ps_range: delay of the ten-cell phase shifter against control
.include ../spice/ps.spice

* SUPPLIES AND BIAS
* The operating point of the chain does not converge, so the run starts from zero with
* ramped supplies, and the bias cell settles before the first window.
vcc vcc 0 pwl(0 0 0.2n {vcc})
vss vss 0 0
vbench bench 0 pwl(0 0 0.2n {vcc})
iiref bench iref pwl(0 0 0.2n 100u)
xbias iref vbn vcc vss bias
* the chain's own supply, for its current
vips vcc vccps 0

* REFERENCE CLOCK
* 600 mVppd into the terminations, 20 ps ramps, through DC blocks and pad capacitance.
* A pulse source would set a breakpoint at every corner, so the trapezoid is computed from
* the phase within each period.
bsp srcp 0 v = -0.3 + 0.6 * max(0, min(1, min(5 * (time * 1e10 - floor(time * 1e10)),
+ 5 * (0.7 - time * 1e10 + floor(time * 1e10)))))
bsn srcn 0 v = -v(srcp)
rsp srcp blkp 50
rsn srcn blkn 50
cbp blkp padp 10n ic={-0.8*vcc}
cbn blkn padn 10n ic={-0.8*vcc}
cpp padp 0 200f
cpn padn 0 200f
xin padp padn inp inn vcc vss vbn clk_in

* CONTROL PATH
* The bench drives cp_buf's inputs, because the poles pass the integrator's voltage unchanged
* at DC but take about 2 ns to settle a step. The buffer sets the control's common mode and
* source impedance as in the slice.
* integrator common mode, near cp_int's reference
.param icm={0.629*vcc}
vicm icm 0 pwl(0 0 0.2n {icm})
xbuf polep polen ctlp ctln vcc vss vbn cp_buf
xwctlp ctlp vss cparasitic C=20f
xwctln ctln vss cparasitic C=20f
* the integrator's swing, +-0.5 V, in steps every 0.9 ns from 6.2 ns, the kick last
vpolep polep icm pwl(0 0 0.2n -0.25 6.20n -0.25 6.25n -0.15 7.10n -0.15 7.15n -0.1 8.00n -0.1 8.05n -0.05
+ 8.90n -0.05 8.95n 0 9.80n 0 9.85n 0.05 10.70n 0.05 10.75n 0.1 11.60n 0.1 11.65n 0.15 12.50n 0.15 12.55n 0.25
+ 13.40n 0.25 13.45n 0)
vpolen polen icm pwl(0 0 0.2n 0.25 6.20n 0.25 6.25n 0.15 7.10n 0.15 7.15n 0.1 8.00n 0.1 8.05n 0.05
+ 8.90n 0.05 8.95n 0 9.80n 0 9.85n -0.05 10.70n -0.05 10.75n -0.1 11.60n -0.1 11.65n -0.15 12.50n -0.15 12.55n -0.25
+ 13.40n -0.25 13.45n 0)

* KICK
* driven like a CML output, asserted in the last window with the control at the centre
vkickp kicksp vcc pwl(0 -0.3 13.40n -0.3 13.45n 0)
vkickn kicksn vcc pwl(0 0 13.40n 0 13.45n -0.3)
rkickp kicksp kickp 150
rkickn kicksn kickn 150

* DEVICE UNDER TEST AND ITS LOAD
xps inp inn outp outn ctlp ctln kickp kickn vccps vss vbn ps
xld1 outp outn ldp ldn vcc vss vbn clk_buf
xld2 outp outn ldp ldn vcc vss vbn clk_buf
xwp outp vss cparasitic C=10f
xwn outn vss cparasitic C=10f

bin din 0 v=v(inp)-v(inn)
bout dout 0 v=v(outp)-v(outn)

.options klu
.control
set noaskquit
tran 0.5p 14.4n 0 2.5p uic
let x1 = v(xps.d1p) - v(xps.d1n)
let x2 = v(xps.d2p) - v(xps.d2n)
let x3 = v(xps.d3p) - v(xps.d3n)
let x4 = v(xps.d4p) - v(xps.d4n)
let x5 = v(xps.d5p) - v(xps.d5n)
let x6 = v(xps.d6p) - v(xps.d6n)
let x7 = v(xps.d7p) - v(xps.d7n)
let x8 = v(xps.d8p) - v(xps.d8n)
let x9 = v(xps.d9p) - v(xps.d9n)
let control = v(ctlp) - v(ctln)
let common = (v(ctlp) + v(ctln)) / 2
let volts = vector(10)
let delays = vector(10)
let moved = vector(10)
let i = 0
while i < 10
  let window = 6.2n + 0.9n * i
  let settle = window - 0.65n
  meas tran tin when v(din)=0 rise=1 from=$&settle

  * cell by cell, so that each step is shorter than one period
  meas tran t1 when x1=0 rise=1 from=$&tin
  meas tran t2 when x2=0 rise=1 from=$&t1
  meas tran t3 when x3=0 rise=1 from=$&t2
  meas tran t4 when x4=0 rise=1 from=$&t3
  meas tran t5 when x5=0 rise=1 from=$&t4
  meas tran t6 when x6=0 rise=1 from=$&t5
  meas tran t7 when x7=0 rise=1 from=$&t6
  meas tran t8 when x8=0 rise=1 from=$&t7
  meas tran t9 when x9=0 rise=1 from=$&t8
  meas tran t10 when v(dout)=0 rise=1 from=$&t9
  meas tran tfall when v(dout)=0 fall=1 from=$&t10
  meas tran tnext when v(dout)=0 rise=1 from=$&tfall

  * the control as the edge saw it, and how far it moved meanwhile
  meas tran vdiff avg control from=$&tin to=$&t10
  meas tran vfirst find control at=$&tin
  meas tran vlast find control at=$&t10
  let delay = (t10 - tin) * 1e12
  let duty = 100 * (tfall - t10) / (tnext - t10)
  let volts[i] = vdiff
  let delays[i] = delay
  let moved[i] = abs(vlast - vfirst) * 1000
  echo "control_v_$&i = $&vdiff"
  echo "delay_ps_$&i = $&delay"
  echo "duty_pct_$&i = $&duty"
  if i = 4
    let centreduty = duty
    meas tran ctlcm avg common from=$&tin to=$&t10
    meas tran ips avg i(vips) from=$&tin to=$&t10
  end
  let i = i + 1
end
let range = delays[8] - delays[0]
let kick = delays[9] - delays[4]
echo "kick_ps = $&kick"
let kphi = (delays[5] - delays[3]) / (volts[5] - volts[3]) / 100
echo "range_ps = $&range"
echo "kphi_ui_per_v = $&kphi"
echo "duty_pct = $&centreduty"
echo "control_cm_v = $&ctlcm"
let drift = vecmax(moved)
echo "control_drift_mv = $&drift"
let chain = ips * 1000
echo "chain_ma = $&chain"

* STEERING PAIR BIAS
* Highest gate and drain against the grounded bulk, the lowest source, the steering
* tail's lowest Vce and the cascodes' highest Vbc, in the first and last cells over every window.
meas tran vgbp max v(ctlp) from=5.5n to=14.3n
meas tran vgbn max v(ctln) from=5.5n to=14.3n
let vgb = vgbp
if vgbn > vgb
  let vgb = vgbn
end
meas tran vdb1 max v(xps.x1.slow_d) from=5.5n to=14.3n
meas tran vdb2 max v(xps.x1.fast_d) from=5.5n to=14.3n
meas tran vdb3 max v(xps.x10.slow_d) from=5.5n to=14.3n
meas tran vdb4 max v(xps.x10.fast_d) from=5.5n to=14.3n
let found = vdb1
if vdb2 > found
  let found = vdb2
end
if vdb3 > found
  let found = vdb3
end
if vdb4 > found
  let found = vdb4
end
meas tran vsmin min v(xps.x10.steer_t) from=5.5n to=14.3n
let vce1 = v(xps.x1.steer_t) - v(xps.x1.steer_te)
let vce10 = v(xps.x10.steer_t) - v(xps.x10.steer_te)
meas tran vcemin1 min vce1 from=5.5n to=14.3n
meas tran vcemin10 min vce10 from=5.5n to=14.3n
let vcemin = vcemin1
if vcemin10 < vcemin
  let vcemin = vcemin10
end
let vbc1 = v(xps.x1.vcas) - v(xps.x1.slow_e)
let vbc2 = v(xps.x1.vcas) - v(xps.x1.fast_e)
let vbc3 = v(xps.x10.vcas) - v(xps.x10.slow_e)
let vbc4 = v(xps.x10.vcas) - v(xps.x10.fast_e)
meas tran vbcmax1 max vbc1 from=5.5n to=14.3n
meas tran vbcmax2 max vbc2 from=5.5n to=14.3n
meas tran vbcmax3 max vbc3 from=5.5n to=14.3n
meas tran vbcmax4 max vbc4 from=5.5n to=14.3n
let vbcmax = vbcmax1
if vbcmax2 > vbcmax
  let vbcmax = vbcmax2
end
if vbcmax3 > vbcmax
  let vbcmax = vbcmax3
end
if vbcmax4 > vbcmax
  let vbcmax = vbcmax4
end
echo "steer_vgb_max_v = $&vgb"
echo "steer_vdb_max_v = $&found"
echo "steer_source_min_v = $&vsmin"
echo "tail_vce_ps_cell_v = $&vcemin"
echo "cascode_vbc_max_v = $&vbcmax"

* RANGE ABOUT THE CENTRE
* The integrator's reset gives control 0, the fifth window.
let offset = delays[4] - (delays[0] + delays[8]) / 2
let above = (delays[8] - delays[4]) / 100
let below = (delays[4] - delays[0]) / 100
echo "centre_offset_ps = $&offset"
echo "above_centre_ui = $&above"
echo "below_centre_ui = $&below"

* GAIN AT THE TRIPS
* The rail comparators trip at 0.6 UI either side of the centre. Kphi there is the slope
* of the control step that holds the trip, and a trip beyond the range prints no figure.
let late = delays[4] + 60
let early = delays[4] - 60
let j = 0
while j < 8
  let next = j + 1
  let lower = delays[j]
  let upper = delays[next]
  let step = volts[next] - volts[j]
  if (j >= 4) & (lower <= late) & (upper >= late)
    let kphitrip = (upper - lower) / step / 100
    let vtrip = volts[j] + (late - lower) / (upper - lower) * step
    echo "trip_late_v = $&vtrip"
    echo "kphi_late_ui_per_v = $&kphitrip"
  end
  if (j < 4) & (lower <= early) & (upper >= early)
    let kphitrip = (upper - lower) / step / 100
    let vtrip = volts[j] + (early - lower) / (upper - lower) * step
    echo "trip_early_v = $&vtrip"
    echo "kphi_early_ui_per_v = $&kphitrip"
  end
  let j = j + 1
end
.endc
.end
