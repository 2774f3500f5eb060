front end AC: termination and CTLE from the pads
.include corner.spice
.include cells.spice
.param code=12

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccbias vccbias 0 {vcc}
iref vcc iref 100u
xbias iref vbn vccbias 0 bias

* SOURCE, DC BLOCKS AND PADS
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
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
* Own supplies for the currents of each cell.
vccterm vccterm 0 {vcc}
vccctle vccctle 0 {vcc}
xterm rxp rxn trim0 trim1 trim2 trim3 trim4 vccterm vdd 0 term
xctle rxp rxn outp outn vccctle 0 vbn ctle

* OUTPUT LOAD
* Three slicer preamps and the limiter, each an npn pair with a 1 mA tail, and 20 fF of wire a side.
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
op
let vtt = v(xterm.vtt)
let out_cm_drop = v(vcc) - (v(outp) + v(outn))/2
let ctle_ma = -i(vccctle)*1e3
let term_ma = -i(vccterm)*1e3
let bias_ma = -i(vccbias)*1e3
print vtt out_cm_drop ctle_ma term_ma bias_ma
ac dec 50 10meg 20g
let gain = db(v(outp,outn)/v(rxp,rxn))
meas ac gain_dc_db find gain at=10meg
meas ac gain_5g_db find gain at=5g
meas ac gain_max_db max gain
meas ac f_peak when gain=gain_max_db
let peaking_db = gain_5g_db - gain_dc_db
print peaking_db
.endc
.end
