front end: differential return loss of pads, termination and CTLE input after trim

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* 100 OHM DIFFERENTIAL PORT
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp blkp 50
rsrcn srcn blkn 50
cblkp blkp rxp 1u
cblkn blkn rxn 1u
xpadp rxp 0 cparasitic C=200f
xpadn rxn 0 cparasitic C=200f

* TRIM CODE
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
btrim0 trim0 0 v=v(bit0)*v(vdd)
btrim1 trim1 0 v=v(bit1)*v(vdd)
btrim2 trim2 0 v=v(bit2)*v(vdd)
btrim3 trim3 0 v=v(bit3)*v(vdd)
btrim4 trim4 0 v=v(bit4)*v(vdd)

* DEVICE UNDER TEST
xterm rxp rxn trim0 trim1 trim2 trim3 trim4 vcc vdd 0 term
xrep trim0 trim1 trim2 trim3 trim4 iref rtop rbot vcc vdd 0 term_rep
xcmp rtop rbot term_cmp vcc vdd 0 vbn term_cmp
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

.control
* BINARY SEARCH ON TERM_CMP
* Each bit from the top is set and kept while TERM_CMP stays high. As in the logic, the code then
* rises by one if TERM_CMP is still high, so the first code below the target is kept.
let code = 0
let step = 16
while step >= 1
  let trial = code + step
  alter vbit0 dc = floor(trial/1) - 2*floor(trial/2)
  alter vbit1 dc = floor(trial/2) - 2*floor(trial/4)
  alter vbit2 dc = floor(trial/4) - 2*floor(trial/8)
  alter vbit3 dc = floor(trial/8) - 2*floor(trial/16)
  alter vbit4 dc = floor(trial/16) - 2*floor(trial/32)
  op
  if v(term_cmp) gt 0.5*v(vdd)
    let code = trial
  end
  let step = floor(step/2)
end
alter vbit0 dc = floor(code/1) - 2*floor(code/2)
alter vbit1 dc = floor(code/2) - 2*floor(code/4)
alter vbit2 dc = floor(code/4) - 2*floor(code/8)
alter vbit3 dc = floor(code/8) - 2*floor(code/16)
alter vbit4 dc = floor(code/16) - 2*floor(code/32)
op
if v(term_cmp) gt 0.5*v(vdd)
  if code lt 31
    let code = code + 1
  end
end
alter vbit0 dc = floor(code/1) - 2*floor(code/2)
alter vbit1 dc = floor(code/2) - 2*floor(code/4)
alter vbit2 dc = floor(code/4) - 2*floor(code/8)
alter vbit3 dc = floor(code/8) - 2*floor(code/16)
alter vbit4 dc = floor(code/16) - 2*floor(code/32)
echo "trim_code = $&code"

* RETURN LOSS
ac dec 100 50meg 5g
let zdiff = (v(rxp) - v(rxn))/((v(srcp) - v(blkp))/50)
let sdd11 = db((zdiff - 100)/(zdiff + 100))
meas ac rl_db max sdd11
.endc
.end
