pd_tran: modified triwave detector charge per transition against data phase
.include corner.spice
.include cells.spice
.include ../spice/pd.spice

.param tshift=63p

* SUPPLIES AND BIAS
* vbn comes from a diode-connected unit tail at 0.5 mA, copied by an ideal
* buffer so that the base currents of the tails do not load it.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vcc vbnref 0.5m
xqbias vbnref vbnref vbnref_e vss npn13G2 Nx=1
xrbias vbnref_e vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0
ebias vbn 0 vbnref 0 1

* CLOCK
* 10 GHz with 20 ps ramps. The falling edge is centred at 60 ps, plus n UI.
vclkp clksp 0 pulse({vcc-0.3} {vcc} 0 20p 20p 30p 100p)
vclkn clksn 0 pulse({vcc} {vcc-0.3} 0 20p 20p 30p 100p)
xclkdrv clksp clksn clkp clkn vcc vss vbn pd_buf

* DATA
* PRBS7 (x^7 + x^6 + 1, seeded all ones), bits 0 to 69, 20 ps ramps.
* Bit k starts at k UI + tshift.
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

* DETECTOR
xpd dp dn clkp clkn u1p u1n u2p u2n u3p u3n u4p u4n vccpd vss vbn pd
vccpd vccpd 0 {vcc}

* PUMP LOAD
* The pump outputs are held at the locked common mode, so the source currents
* give the charge.
xpump u1p u1n u2p u2n u3p u3n u4p u4n vss ip in vccpump vdd vss vbn cp_pump
vccpump vccpump 0 {vcc}
vip ip 0 {vcc*0.7}
vin in 0 {vcc*0.7}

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

.options method=gear reltol=1e-4
.control
* The window runs from bit 17.5 to bit 66.5 and so holds whole triwaves only,
* from the 24 transitions at bits 19 to 63. Phases are data crossings against
* the falling edge at clkp. Positive charge means U1 + U4 beat U2 + U3, which
* pulls the control down.
let transitions = 24
let ui = 100e-12
* Two phases either side of each null. guess is the stable null; the unstable one
* lies half a UI later. A point that no longer brackets its null gives no null.
let guess = 63e-12
let shifts = vector(4)
let shifts[0] = guess - 8e-12
let shifts[1] = guess + 8e-12
let shifts[2] = guess + 42e-12
let shifts[3] = guess + 58e-12
let charge = vector(4)
let index = 0
while index < 4
  let shift = shifts[index]
  alterparam tshift = $&shift
  reset
  tran 2p 6.9n
  let start = 1.75e-9 + shift
  let stop = 6.65e-9 + shift
  meas tran sinkp integ i(vip) from=$&start to=$&stop
  meas tran sinkn integ i(vin) from=$&start to=$&stop
  let charge[index] = (sinkn - sinkp) / transitions
  let phase = (shift - 60e-12) / ui
  let charge_fc = charge[index] * 1e15
  echo "phase_ui_$&index = $&phase"
  echo "charge_fc_$&index = $&charge_fc"
  if index = 0
    meas tran dat_cross when v(dp)=v(dn) cross=10
    meas tran dat_src when v(dat)=0 cross=10
    meas tran pd_supply avg i(vccpd) from=$&start to=$&stop
    meas tran pump_supply avg i(vccpump) from=$&start to=$&stop
    let driver_ps = (dat_cross - dat_src) * 1e12
    let pd_ma = -pd_supply * 1e3
    let pump_ma = -pump_supply * 1e3
    set driver_ps = "$&driver_ps"
    set pd_ma = "$&pd_ma"
    set pump_ma = "$&pump_ma"
  end
  let index = index + 1
end

* Stable null: the sign change from positive to negative charge. The change the
* other way is the unstable null.
let null = 0
let gain = 0
let unstable = 0
if charge[0] > 0
  if charge[1] <= 0
    let null = shifts[0] + (shifts[1] - shifts[0]) * charge[0] / (charge[0] - charge[1])
    let gain = (charge[0] - charge[1]) / ((shifts[1] - shifts[0]) / ui) * 1e15
  end
end
if charge[2] <= 0
  if charge[3] > 0
    let unstable = shifts[2] + (shifts[3] - shifts[2]) * charge[2] / (charge[2] - charge[3])
  end
end
if null = 0
  echo "pd_tran: the stable null is not between the first two phases"
  quit 1
end
if unstable = 0
  echo "pd_tran: the unstable null is not between the last two phases"
  quit 1
end
let unstable_after_null_ui = (unstable - null) / ui
let null_vs_input_ui = (null - 60e-12) / ui
echo "driver_delay_ps = $driver_ps"
echo "null_vs_input_clock_ui = $&null_vs_input_ui"
echo "gain_fc_per_ui = $&gain"
echo "unstable_after_null_ui = $&unstable_after_null_ui"
echo "pd_supply_ma = $pd_ma"
echo "pump_supply_ma = $pump_ma"
.endc
.end
