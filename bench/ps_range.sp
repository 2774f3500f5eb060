ps_range: delay of the ten-cell phase shifter against control
.include ../spice/ps.spice

* SUPPLIES AND BIAS
* The operating point of the chain does not converge, so the run starts from zero
* with the supply and then the bias ramped and the DC blocks charged to the termination level.
vcc vcc 0 pwl(0 0 0.15n {vcc})
vss vss 0 0
ibias vcc vbref pwl(0 0 0.15n 0 0.25n 0.5m)
xqref vbref vbref vbref_e vss npn13G2 Nx=1
xrref vbref_e vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0
* the buffer holds vbn at the fixture voltage whatever the tails' base current
ebias vbn 0 vbref 0 1

* REFERENCE CLOCK
* 600 mVppd into the terminations, 20 ps ramps, through DC blocks and pad capacitance
vsp srcp 0 pulse(-0.3 0.3 0 20p 20p 30p 100p)
vsn srcn 0 pulse(0.3 -0.3 0 20p 20p 30p 100p)
rsp srcp blkp 50
rsn srcn blkn 50
cbp blkp padp 10n ic={-0.8*vcc}
cbn blkn padn 10n ic={-0.8*vcc}
cpp padp 0 200f
cpn padn 0 200f
xin padp padn inp inn vcc vss vbn clk_in

* CONTROL AND KICK
vcm ctlcm vcc -1.1
* the control steps every 0.9 ns within one transient, since the slowest delay is over 0.4 ns
vctlp ctlp ctlcm pwl(0.000n -0.175 1.000n -0.175 1.050n -0.125 1.900n -0.125 1.950n -0.075 2.800n -0.075 2.850n -0.025 3.700n -0.025 3.750n 0 4.600n 0 4.650n 0.025 5.500n 0.025 5.550n 0.075 6.400n 0.075 6.450n 0.125 7.300n 0.125 7.350n 0.175 8.200n 0.175 8.250n 0)
vctln ctlcm ctln pwl(0.000n -0.175 1.000n -0.175 1.050n -0.125 1.900n -0.125 1.950n -0.075 2.800n -0.075 2.850n -0.025 3.700n -0.025 3.750n 0 4.600n 0 4.650n 0.025 5.500n 0.025 5.550n 0.075 6.400n 0.075 6.450n 0.125 7.300n 0.125 7.350n 0.175 8.200n 0.175 8.250n 0)
* kick driven like a CML output, asserted in the last window with the control at the centre
vkickp kicksp vcc pwl(0 -0.3 8.2n -0.3 8.25n 0)
vkickn kicksn vcc pwl(0 0 8.2n 0 8.25n -0.3)
rkickp kicksp kickp 150
rkickn kicksn kickn 150

* DEVICE UNDER TEST AND ITS LOAD
xps inp inn outp outn ctlp ctln kickp kickn vcc vss vbn ps
xld1 outp outn ldp ldn vcc vss vbn clk_buf
xld2 outp outn ldp ldn vcc vss vbn clk_buf
xwp outp vss cparasitic C=10f
xwn outn vss cparasitic C=10f

bin din 0 v=v(inp)-v(inn)
bout dout 0 v=v(outp)-v(outn)

.control
set noaskquit
tran 0.25p 9.300n 0 0.5p uic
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
let volts = vector(10)
let delays = vector(10)
let i = 0
while i < 10
  let window = 1.0n + 0.9n * i
  let settle = window - 0.65n
  let stop = window - 0.05n
  meas tran vdiff find control at=$&settle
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
  let delay = (t10 - tin) * 1e12
  let duty = 100 * (tfall - t10) / (tnext - t10)
  let volts[i] = vdiff
  let delays[i] = delay
  echo "control_v_$&i = $&vdiff"
  echo "delay_ps_$&i = $&delay"
  echo "duty_pct_$&i = $&duty"
  if i = 4
    let centreduty = duty
    meas tran ictl avg i(vctlp) from=$&settle to=$&stop
    meas tran icc avg i(vcc) from=$&settle to=$&stop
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
let supply = -icc * 1000
echo "supply_ma = $&supply"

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
