termination: resistance a side against the trim code
.include corner.spice
.include cells.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vbit0 bit0 0 0
btrim0 trim0 0 v=v(bit0)*v(vdd)
vbit1 bit1 0 0
btrim1 trim1 0 v=v(bit1)*v(vdd)
vbit2 bit2 0 0
btrim2 trim2 0 v=v(bit2)*v(vdd)
vbit3 bit3 0 0
btrim3 trim3 0 v=v(bit3)*v(vdd)
vbit4 bit4 0 0
btrim4 trim4 0 v=v(bit4)*v(vdd)

* A differential probe current at 10 MHz reads the resistance of both sides in series.
iprobe rxp rxn dc 0 ac 1
xterm rxp rxn trim0 trim1 trim2 trim3 trim4 vcc vdd 0 term

.control
let code = 0
while code < 32
  alter vbit0 dc = (floor(code/1) - 2*floor(code/2))
  alter vbit1 dc = (floor(code/2) - 2*floor(code/4))
  alter vbit2 dc = (floor(code/4) - 2*floor(code/8))
  alter vbit3 dc = (floor(code/8) - 2*floor(code/16))
  alter vbit4 dc = (floor(code/16) - 2*floor(code/32))
  ac lin 1 10meg 10meg
  let ohm = real(v(rxn) - v(rxp))/2
  echo "r_code_$&code = $&ohm"
  let code = code + 1
end

* PAD-SIDE CAPACITANCE AT CODE 12
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vbit3 dc = 1
alter vbit4 dc = 0
ac lin 1 5g 5g
let yside = 2/(v(rxn) - v(rxp))
let c_pad = imag(yside)/(2*pi*5e9)*1e15
echo "c_pad_ff = $&c_pad"
.endc
.end
