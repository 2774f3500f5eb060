termination: binary search on TERM_CMP, then resistance a side and pad capacitance at the code found

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vcc 0 bias
* From scratch gmin and source stepping fail in the bias cell at fast_devices_slow_passives, so its
* loop nodes start near their settled values (the search and both AC runs take them).
.nodeset v(iref)=0.85 v(vbn)=0.9 v(xbias.unit_c)=1.7 v(xbias.copy)={vcc-1.1}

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

* TERMINATION, REPLICA AND COMPARATOR
* A differential probe current reads the resistance of both sides in series.
iprobe rxp rxn dc 0 ac 1
xterm rxp rxn trim0 trim1 trim2 trim3 trim4 vcc vdd 0 term
xrep trim0 trim1 trim2 trim3 trim4 iref rtop rbot vcc vdd 0 term_rep
xcmp rtop rbot term_cmp vcc vdd 0 vbn term_cmp

.control
* BINARY SEARCH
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
  let high = v(term_cmp) gt 0.5*v(vdd)
  let replica = (v(rtop) - v(rbot))*1000
  echo "term_cmp_step $&trial $&high $&replica"
  if high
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

* RESULT AT THE CODE FOUND
alter vbit0 dc = floor(code/1) - 2*floor(code/2)
alter vbit1 dc = floor(code/2) - 2*floor(code/4)
alter vbit2 dc = floor(code/4) - 2*floor(code/8)
alter vbit3 dc = floor(code/8) - 2*floor(code/16)
alter vbit4 dc = floor(code/16) - 2*floor(code/32)
op
let reference = (v(xcmp.refhi) - v(xcmp.reflo))*1000
let supply = -i(vcc)*1000
echo "trim_code = $&code"
echo "ref_mv = $&reference"
echo "vcc_ma = $&supply"
ac lin 1 50meg 50meg
let ohm = real(v(rxn) - v(rxp))/2
let error = (ohm/50 - 1)*100
echo "r_ohm = $&ohm"
echo "r_err_pct = $&error"
ac lin 1 5g 5g
let yside = 2/(v(rxn) - v(rxp))
let c_pad = imag(yside)/(2*pi*5e9)*1e15
echo "c_pad_ff = $&c_pad"
.endc
.end
