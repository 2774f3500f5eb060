front end pulse response: transmitter, channel, termination and CTLE with its slicer and limiter loads
.include ../spice/slicer.spice
.include ../channel/channel.spice

* SUPPLIES AND BIAS
* Ramped from zero, because the transient skips the operating point. The bias cell's start-up
* settles vbn by 6 ns, before the first symbol.
vcc vcc 0 pwl(0 0 0.2n {vcc})
vdd vdd 0 pwl(0 0 0.2n {vdd})
iref vcc iref pwl(0 0 0.2n 100u)
xbias iref vbn vcc 0 bias

* TRANSMITTER
* 48 symbols of PRBS7 from 6.5 ns, written by python3 -m klorx.pulse_fit --transmitter.
Vtxp tx_vp 0 DC 0 PWL(0 0 6.5e-09 0 6.525e-09 -0.4 6.8e-09 -0.4 6.825e-09 0.4 6.9e-09 0.4 6.925e-09 -0.4 7.1e-09 -0.4
+ 7.125e-09 0.133333333 7.2e-09 0.133333333 7.225e-09 -0.4 7.4e-09 -0.4 7.425e-09 0.4 7.6e-09 0.4 7.625e-09 -0.4 7.7e-09 -0.4
+ 7.725e-09 0.133333333 7.9e-09 0.133333333 7.925e-09 -0.4 8e-09 -0.4 8.025e-09 0.4 8.1e-09 0.4 8.125e-09 -0.4 8.2e-09 -0.4
+ 8.225e-09 0.4 8.3e-09 0.4 8.325e-09 0.133333333 8.4e-09 0.133333333 8.425e-09 -0.4 8.5e-09 -0.4 8.525e-09 0.133333333 8.6e-09 0.133333333
+ 8.625e-09 0.4 8.9e-09 0.4 8.925e-09 -0.133333333 9e-09 -0.133333333 9.025e-09 0.133333333 9.2e-09 0.133333333 9.225e-09 -0.133333333 9.3e-09 -0.133333333
+ 9.325e-09 -0.4 9.5e-09 -0.4 9.525e-09 0.133333333 9.6e-09 0.133333333 9.625e-09 0.4 9.7e-09 0.4 9.725e-09 -0.4 9.8e-09 -0.4
+ 9.825e-09 0.4 9.9e-09 0.4 9.925e-09 -0.133333333 1e-08 -0.133333333 1.0025e-08 -0.4 1.01e-08 -0.4 1.0125e-08 0.133333333 1.02e-08 0.133333333
+ 1.0225e-08 -0.133333333 1.03e-08 -0.133333333 1.0325e-08 0.4 1.05e-08 0.4 1.0525e-08 0.133333333 1.06e-08 0.133333333 1.0625e-08 -0.133333333 1.07e-08 -0.133333333
+ 1.0725e-08 0.133333333 1.08e-08 0.133333333 1.0825e-08 0.4 1.09e-08 0.4 1.0925e-08 0.133333333 1.1e-08 0.133333333 1.1025e-08 -0.4 1.11e-08 -0.4
+ 1.1125e-08 -0.133333333 1.12e-08 -0.133333333 1.1225e-08 0.4)
Rtxp tx_vp tx_rp 50
Ctxp tx_rp txp 1e-08 ic={0.5-vcc}
Vtxn tx_vn 0 DC 0 PWL(0 0 6.5e-09 0 6.525e-09 0.4 6.8e-09 0.4 6.825e-09 -0.4 6.9e-09 -0.4 6.925e-09 0.4 7.1e-09 0.4
+ 7.125e-09 -0.133333333 7.2e-09 -0.133333333 7.225e-09 0.4 7.4e-09 0.4 7.425e-09 -0.4 7.6e-09 -0.4 7.625e-09 0.4 7.7e-09 0.4
+ 7.725e-09 -0.133333333 7.9e-09 -0.133333333 7.925e-09 0.4 8e-09 0.4 8.025e-09 -0.4 8.1e-09 -0.4 8.125e-09 0.4 8.2e-09 0.4
+ 8.225e-09 -0.4 8.3e-09 -0.4 8.325e-09 -0.133333333 8.4e-09 -0.133333333 8.425e-09 0.4 8.5e-09 0.4 8.525e-09 -0.133333333 8.6e-09 -0.133333333
+ 8.625e-09 -0.4 8.9e-09 -0.4 8.925e-09 0.133333333 9e-09 0.133333333 9.025e-09 -0.133333333 9.2e-09 -0.133333333 9.225e-09 0.133333333 9.3e-09 0.133333333
+ 9.325e-09 0.4 9.5e-09 0.4 9.525e-09 -0.133333333 9.6e-09 -0.133333333 9.625e-09 -0.4 9.7e-09 -0.4 9.725e-09 0.4 9.8e-09 0.4
+ 9.825e-09 -0.4 9.9e-09 -0.4 9.925e-09 0.133333333 1e-08 0.133333333 1.0025e-08 0.4 1.01e-08 0.4 1.0125e-08 -0.133333333 1.02e-08 -0.133333333
+ 1.0225e-08 0.133333333 1.03e-08 0.133333333 1.0325e-08 -0.4 1.05e-08 -0.4 1.0525e-08 -0.133333333 1.06e-08 -0.133333333 1.0625e-08 0.133333333 1.07e-08 0.133333333
+ 1.0725e-08 -0.133333333 1.08e-08 -0.133333333 1.0825e-08 -0.4 1.09e-08 -0.4 1.0925e-08 -0.133333333 1.1e-08 -0.133333333 1.1025e-08 0.4 1.11e-08 0.4
+ 1.1125e-08 0.133333333 1.12e-08 0.133333333 1.1225e-08 -0.4)
Rtxn tx_vn tx_rn 50
Ctxn tx_rn txn 1e-08 ic={0.5-vcc}
xch txp txn rxp rxn channel

* TRIM CODE
.param code=0
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* TERMINATION COPY FOR THE CODE SEARCH
* Its own nodes and supplies, and half an ampere into each side at 50 MHz, so v(refp, refn) reads
* one side in ohms. The ramped supplies are at zero in the search's operating point.
vccref vccref 0 {vcc}
vddref vddref 0 {vdd}
itestp 0 refp dc 0 ac 0.5
itestn 0 refn dc 0 ac 0.5 180
xtermref refp refn trim0 trim1 trim2 trim3 trim4 vccref vddref 0 term

* DEVICE UNDER TEST WITH ITS LOADS
xterm rxp rxn trim0 trim1 trim2 trim3 trim4 vcc vdd 0 term
vccctle vccctle 0 pwl(0 0 0.2n {vcc})
xctle rxp rxn ctp ctn vccctle 0 vbn ctle
xlim ctp ctn limp limn vcc 0 vbn limiter
xwlimp limp 0 cparasitic c=10f
xwlimn limn 0 cparasitic c=10f
xwctp ctp 0 cparasitic c=30f
xwctn ctn 0 cparasitic c=30f
xs0 ctp ctn ckp ckn 0 0 0 0 0 0 0 0 o0p o0n vcc vdd 0 vbn slicer
xs1 ctp ctn ckp ckn 0 0 0 0 0 0 0 0 o1p o1n vcc vdd 0 vbn slicer
xs2 ctp ctn ckp ckn 0 0 0 0 0 0 0 0 o2p o2n vcc vdd 0 vbn slicer

* SLICER CLOCKS HELD
* Masters hold, so the CTLE sees the preamp inputs as in the lane.
rhold ckp vcc 1k
rholdn ckn vcc 1k
iholdn ckn 0 0.3m

.control
* TRIM SEARCH
* Binary search on the side resistance at 50 MHz, then the nearer of the two codes around 50 ohm.
* A higher code lowers the resistance. Shell variables carry the codes, because each ac run
* opens a new plot and vectors made in an older one are not found.
set code = 0
foreach bit 16 8 4 2 1
  let try = $code + $bit
  set try = "$&try"
  alterparam code = $try
  reset
  ac lin 1 50meg 50meg
  let zside = real(v(refp) - v(refn))
  if zside > 50
    set code = $try
  end
end
set best = $code
set error = 1e9
foreach offset 0 1
  let next = $code + $offset
  set try = "$&next"
  if $try < 32
    alterparam code = $try
    reset
    ac lin 1 50meg 50meg
    let zerror = abs(real(v(refp) - v(refn)) - 50)
    if zerror < $error
      set error = "$&zerror"
      set best = $try
    end
  end
end
alterparam code = $best
reset
echo "trim_code = $best"

* PULSE RUN
tran 0.5p 12.3n 0 1p uic
wrdata fe_pulse.dat v(ctp,ctn)
meas tran ctle_ma_neg avg i(vccctle) from=6.5n to=12.3n
meas tran vbn_start find v(vbn) at=6.5n
meas tran vbn_end find v(vbn) at=12.3n
let ctle_ma = -1000 * ctle_ma_neg
let vbn_drift_mv = 1000 * (vbn_end - vbn_start)
echo "ctle_ma = $&ctle_ma"
echo "vbn_drift_mv = $&vbn_drift_mv"
.endc
.end
