limiter: delay and swing on CTLE-like PAM4 steps
.include corner.spice
.include cells.spice
.param outer=0.32 cm={vcc-0.4}

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* SOURCE
* Stands in for the CTLE output: 100 ohm a side, 40 ps ramps, levels of +-outer and +-outer/3.
* Crossings: -3 to +3, +3 to -1, -1 to +1, +1 to -1, -1 to +3, +3 to -3, -3 to +1.
vdiff diff 0 pwl(0 {-outer} 0.4n {-outer} 0.44n {outer} 0.7n {outer} 0.74n {-outer/3}
+ 1.0n {-outer/3} 1.04n {outer/3} 1.3n {outer/3} 1.34n {-outer/3} 1.6n {-outer/3} 1.64n {outer}
+ 1.9n {outer} 1.94n {-outer} 2.2n {-outer} 2.24n {outer/3} 2.6n {outer/3})
bsrcp srcp 0 v={cm} + v(diff)/2
bsrcn srcn 0 v={cm} - v(diff)/2
rsrcp srcp inp 100
rsrcn srcn inn 100
xwireinp inp 0 cparasitic C=20f
xwireinn inn 0 cparasitic C=20f

* DEVICE UNDER TEST
vcclim vcclim 0 {vcc}
xlim inp inn outp outn vcclim 0 vbn limiter

* DETECTOR DATA INPUT
* Two CML pairs with 1 mA tails and 20 fF of wire a side.
.subckt loadpair inp inn vcc vss vbn
xqp cp inp e vss npn13G2 Nx=1
xqn cn inn e vss npn13G2 Nx=1
xrp vcc cp vss rppd w=2e-6 l=2.3e-6 m=1 b=0
xrn vcc cn vss rppd w=2e-6 l=2.3e-6 m=1 b=0
xqt e vbn t vss npn13G2 Nx=2
xrt t vss vss rppd w=2e-6 l=0.5e-6 m=1 b=0
.ends
xload1 outp outn vcc 0 vbn loadpair
xload2 outp outn vcc 0 vbn loadpair
xwireoutp outp 0 cparasitic C=20f
xwireoutn outn 0 cparasitic C=20f

.control
tran 1p 2.6n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran tin1 when vin=0 cross=1
meas tran tout1 when vout=0 cross=1
meas tran tin2 when vin=0 cross=2
meas tran tout2 when vout=0 cross=2
meas tran tin3 when vin=0 cross=3
meas tran tout3 when vout=0 cross=3
meas tran tin4 when vin=0 cross=4
meas tran tout4 when vout=0 cross=4
meas tran tin5 when vin=0 cross=5
meas tran tout5 when vout=0 cross=5
meas tran tin6 when vin=0 cross=6
meas tran tout6 when vout=0 cross=6
meas tran tin7 when vin=0 cross=7
meas tran tout7 when vout=0 cross=7
meas tran out_high_small find v(outp) at=1.3n
meas tran out_low_small find v(outn) at=1.3n
meas tran out_high_large find v(outp) at=1.9n
meas tran out_low_large find v(outn) at=1.9n
let t_lim_ps = 1e12*(tout3 - tin3)
let delays = vector(7)
let delays[0] = 1e12*(tout1 - tin1)
let delays[1] = 1e12*(tout2 - tin2)
let delays[2] = 1e12*(tout3 - tin3)
let delays[3] = 1e12*(tout4 - tin4)
let delays[4] = 1e12*(tout5 - tin5)
let delays[5] = 1e12*(tout6 - tin6)
let delays[6] = 1e12*(tout7 - tin7)
let t_lim_max_ps = vecmax(delays)
let t_lim_min_ps = vecmin(delays)
let swing_small_mv = 1e3*(out_high_small - out_low_small)
let swing_large_mv = 1e3*(out_high_large - out_low_large)
meas tran vcc_level find v(vcc) at=1.3n
let high_drop_mv = 1e3*(vcc_level - out_high_small)
print t_lim_ps t_lim_min_ps t_lim_max_ps swing_small_mv swing_large_mv high_drop_mv
meas tran i_limiter avg i(vcclim) from=0.2n to=2.6n
let limiter_ma = -i_limiter*1e3
print limiter_ma
.endc
.end
