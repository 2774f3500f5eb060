front end at slow_cold: CTLE tail headroom and compression of the outer levels
.include corner.spice
.include cells.spice
.param code=12 outer=0.4

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* STEPPED FOUR-LEVEL SOURCE
* Thevenin 1.6 Vppd behind 50 ohm a side with 25 ps ramps, levels -3, -1, +1, +3 held 2 ns each.
vsrcp srcp 0 pwl(0 0 1n 0 1.025n {-outer} 3n {-outer} 3.025n {-outer/3} 5n {-outer/3}
+ 5.025n {outer/3} 7n {outer/3} 7.025n {outer} 9n {outer} 9.025n 0)
esrcn srcn 0 srcp 0 -1
rsrcp srcp blkp 50
rsrcn srcn blkn 50
cblkp blkp rxp 1u
cblkn blkn rxn 1u
xpadp rxp 0 cparasitic C=200f
xpadn rxn 0 cparasitic C=200f

* TRIM CODE
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* DEVICE UNDER TEST
xterm rxp rxn trim0 trim1 trim2 trim3 trim4 vcc vdd 0 term
xctle rxp rxn outp outn vcc 0 vbn ctle

* OUTPUT LOAD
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
xload3 outp outn vcc 0 vbn loadpair
xload4 outp outn vcc 0 vbn loadpair
xwirep outp 0 cparasitic C=20f
xwiren outn 0 cparasitic C=20f

.control
tran 5p 9n
let vout = v(outp) - v(outn)
let vin = v(rxp) - v(rxn)
let tail_vce_p = v(xctle.emitp) - v(xctle.tailp1)
let tail_vce_n = v(xctle.emitn) - v(xctle.tailn1)
meas tran out_m3 avg vout from=2.5n to=3n
meas tran out_m1 avg vout from=4.5n to=5n
meas tran out_p1 avg vout from=6.5n to=7n
meas tran out_p3 avg vout from=8.5n to=9n
meas tran in_m3 avg vin from=2.5n to=3n
meas tran in_p3 avg vin from=8.5n to=9n
meas tran tail_vce_min_p min tail_vce_p from=1n to=9n
meas tran tail_vce_min_n min tail_vce_n from=1n to=9n
meas tran out_low_min min v(outp) from=1n to=9n
let compression_pct = 100*(1 - (out_p3 - out_m3)/(3*(out_p1 - out_m1)))
let spacing_mv = 1e3*(out_p1 - out_m1)
let out_cm_drop = v(vcc)[0] - (v(outp)[0] + v(outn)[0])/2
print compression_pct spacing_mv out_cm_drop
.endc
.end
