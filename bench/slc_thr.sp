slicer threshold against DAC code
.include corner.spice
.include cells.spice
.include ../spice/slicer.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ibias vcc vbn 0.5m
Xqb vbn vbn eb 0 npn13G2 Nx=1
Xrb eb 0 0 rppd w=1u l=0.5u m=1 b=0

* INPUT FROM A 150 OHM SOURCE
Vd d 0 0
Ep sp 0 vcc 0 1
Ep2 srcp sp d 0 0.5
En2 srcn sp d 0 -0.5
Vcmp srcp2 srcp -0.4
Vcmn srcn2 srcn -0.4
Rp srcp2 inp 150
Rn srcn2 inn 150

* CLOCK AND CODE
* The clock is held high. With the master tracking, almost every DC point falls
* back to gmin stepping, and so does a nodeset on a holding latch.
Vck clkp 0 {vcc}
Vckm clkn 0 {vcc-0.3}
Vb0 thr0 0 {vdd*b0}
Vb1 thr1 0 {vdd*b1}
Vb2 thr2 0 {vdd*b2}
Vb3 thr3 0 {vdd*b3}
Vb4 thr4 0 {vdd*b4}
Vb5 thr5 0 {vdd*b5}
Vb6 thr6 0 {vdd*b6}
Vb7 thr7 0 {vdd*b7}

Xs inp inn clkp clkn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 outp outn vcc vdd 0 vbn slicer
Cload1 outp 0 10f
Cload2 outn 0 10f

.control
foreach code -128 -127 -64 -1 0 1 64 127
  let c = $code
  if c lt 0
    let c = c + 256
  end
  let k = 0
  while k lt 8
    let bit = c - 2 * floor(c / 2)
    let c = floor(c / 2)
    alterparam b{$&k} = $&bit
    let k = k + 1
  end
  reset

  * two secant passes, since every DC point of a slow corner may need gmin stepping
  let low = $code * 2.5e-3 - 0.01
  let step = 0.02
  set low = "$&low"
  set step = "$&step"
  foreach pass 1 2
    let high = $low + $step
    dc vd $low $&high $step
    let f = v(xs.prep) - v(xs.pren)
    let x = v(d)
    let root = x[0] - f[0] * (x[1] - x[0]) / (f[1] - f[0])
    let low = root - 0.5e-3
    let step = 1e-3
    set low = "$&low"
    set step = "$&step"
  end
  let th = root
  let thmv = th * 1000
  if $code lt 0
    let mag = -$code
    echo "thr_m$&mag = $&thmv"
  else
    echo "thr_$code = $&thmv"
  end
  if $code = -128
    set bottom = "$&thmv"
  end
  if $code = 127
    set top = "$&thmv"
  end
end
let gain = ($top - $bottom) / 255
echo "dac_gain_mv = $&gain"
.endc
.end
