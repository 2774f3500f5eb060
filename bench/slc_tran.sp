slicer at 10 GBd
.include corner.spice
.include cells.spice
.include ../spice/slicer.spice

* The aperture runs hold the input at -apre until 110 ps and then step it by 2 astep at tstep.
.param amp=0.2 vth=0 astep=0 tstep=150p apre=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vccl vccl 0 {vcc}
Vdd vdd 0 {vdd}
Ibias vccl vbn 0.5m
Xqb vbn vbn eb 0 npn13G2 Nx=1
Xrb eb 0 0 rppd w=1u l=0.5u m=1 b=0

* DATA, PRBS7 AT 10 GBD FROM 150 OHM
Vd d 0 pwl(0 1 687.5p 1 712.5p -1 1287.5p -1 1312.5p 1 1387.5p 1 1412.5p -1 1887.5p -1 1912.5p 1
+ 2087.5p 1 2112.5p -1 2487.5p -1 2512.5p 1 2587.5p 1 2612.5p -1 2687.5p -1 2712.5p 1 2787.5p 1
+ 2812.5p -1 3087.5p -1 3112.5p 1 3487.5p 1 3512.5p -1 3687.5p -1 3712.5p 1 3787.5p 1 3812.5p -1)
Ep sp 0 vcc 0 1
Vst st 0 pwl(0 -1 {tstep - 1p} -1 {tstep + 1p} 1)
Vpre pre 0 pwl(0 -1 110p -1 120p 0)
Ep2 srcp sp value={(vth + amp * v(d) + astep * v(st) + apre * v(pre)) / 2 - 0.4}
En2 srcn sp value={-(vth + amp * v(d) + astep * v(st) + apre * v(pre)) / 2 - 0.4}
Rp srcp inp 150
Rn srcn inn 150

* CLOCK, 10 GHZ FROM 50 OHM WITH 20 PS RAMPS
* The clock starts high so that the master holds in the DC sweep and the operating point.
Vckp ckp 0 pulse({vcc} {vcc-0.3} 5p 20p 20p 30p 100p) ac 1
Vckn ckn 0 pulse({vcc-0.3} {vcc} 5p 20p 20p 30p 100p)
Rckp ckp ckp2 50
Rckn ckn clkn 50
Vprobe ckp2 clkp 0
Cwp clkp 0 10f
Cwn clkn 0 10f

* CODE
Vb0 thr0 0 {vdd*b0}
Vb1 thr1 0 {vdd*b1}
Vb2 thr2 0 {vdd*b2}
Vb3 thr3 0 {vdd*b3}
Vb4 thr4 0 {vdd*b4}
Vb5 thr5 0 {vdd*b5}
Vb6 thr6 0 {vdd*b6}
Vb7 thr7 0 {vdd*b7}

* SLICER, LOADED BY AN XOR INPUT AND A WIRE
Xs inp inn clkp clkn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 outp outn vcc vdd 0 vbn slicer
Cw1 outp 0 10f
Cw2 outn 0 10f
Vbp bp 0 {vcc}
Vbn bn 0 {vcc-0.3}
Xload outp outn bp bn lp ln vccl 0 vbn t2g_xor

.control
* clock input load
op
ac lin 1 10e9 10e9
let cin = imag(i(vprobe) / v(clkp)) / (2 * pi * 10e9) * 1e15
echo "clk_cin_ff = $&cin"

* preamp delay, clock to Q and supply current
tran 1p 4n
let vin = v(inp) - v(inn)
let vpre = v(xs.prep) - v(xs.pren)
let vclk = v(clkp) - v(clkn)
let vout = v(outp) - v(outn)
meas tran tpre trig vin val=0 fall=2 targ vpre val=0 fall=2
meas tran tpre_r trig vin val=0 rise=2 targ vpre val=0 rise=2
meas tran ctq_f trig vclk val=0 td=0.75n rise=1 targ vout val=0 td=0.75n fall=1
meas tran ctq_r trig vclk val=0 td=1.35n rise=1 targ vout val=0 td=1.35n rise=1
meas tran icc avg i(vcc) from=1n to=4n
meas tran idd avg i(vdd) from=1n to=4n
let t_pre_ps = (tpre + tpre_r) / 2 * 1e12
let ctq_ps = (ctq_f + ctq_r) / 2 * 1e12
let icc_ma = -icc * 1000
let idd_ua = -idd * 1e6
echo "t_pre_ps = $&t_pre_ps"
echo "ctq_ps = $&ctq_ps"
echo "icc_ma = $&icc_ma"
echo "idd_ua = $&idd_ua"

* clock pairs near saturation
* Vbc of the conducting clock transistor in each latch, and the Vce left for the tails.
let vbc_mtrack = v(xs.xff.ckn) - v(xs.xff.mt)
let vbc_mhold = v(xs.xff.ckp) - v(xs.xff.mh)
let vbc_strack = v(xs.xff.ckp) - v(xs.xff.st)
let vce_mtail = v(xs.xff.mc) - v(xs.xff.te_tm)
meas tran vbc_mt max vbc_mtrack from=1n to=4n
meas tran vbc_mh max vbc_mhold from=1n to=4n
meas tran vbc_st max vbc_strack from=1n to=4n
meas tran vce_mt min vce_mtail from=1n to=4n
meas tran pre_cm avg v(xs.prep) from=1n to=4n
let vbc_master_mv = 1000 * vbc_mt
let vbc_hold_mv = 1000 * vbc_mh
let vbc_slave_mv = 1000 * vbc_st
let tail_vce_mv = 1000 * vce_mt
let pre_drop_mv = 1000 * (v(vcc)[0] - pre_cm)
echo "vbc_master_mv = $&vbc_master_mv"
echo "vbc_hold_mv = $&vbc_hold_mv"
echo "vbc_slave_mv = $&vbc_slave_mv"
echo "tail_vce_mv = $&tail_vce_mv"
echo "pre_drop_mv = $&pre_drop_mv"

* APERTURE
* The master first decides a 20 mV low input. A 0.4 mV step about the slicer's own threshold then
* moves across the clock's second rising crossing (165 ps). The master's differential 12 ps after that
* crossing, still below its full swing, is normalised between its values for early and late steps
* and falls from +1 to -1. Its zero is the sampling instant and its span from +0.8 to -0.8 is the
* aperture. What is left of the first decision at the mid-point is the latch's memory.
alterparam amp = 1
reset
set low = -0.01
set step = 0.02
foreach pass 1 2
  let high = $low + $step
  dc vd $low $&high $step
  let f = v(xs.prep) - v(xs.pren)
  let x = v(d)
  let root = x[0] - f[0] * (x[1] - x[0]) / (f[1] - f[0])
  let low = root - 0.5e-3
  set low = "$&low"
  set step = 1e-3
end
alterparam vth = $&root
alterparam amp = 0
alterparam astep = 0.2m
alterparam apre = 20m
* Offsets and held values are stored shifted up by 100 ps and 10 V, because compose reads a list
* with minus signs as one difference.
set offsets = ( 64 70 76 80 84 88 92 94 96 98 100 102 104 106 108 110 112 114 116 120 124 130 136 144 )
set held = ( )
foreach offset $offsets
  let when = 165e-12 + ($offset - 100) * 1e-12
  alterparam tstep = $&when
  reset
  tran 0.2p 195p
  let vclk = v(clkp) - v(clkn)
  meas tran edge when vclk=0 rise=2
  let vm = v(xs.xff.mp) - v(xs.xff.mn)
  let probe = edge + 12e-12
  set probe = "$&probe"
  meas tran y find vm at=$probe
  let shifted = y + 10
  set held = ( $held "$&shifted" )
  let edge_ps = edge * 1e12
  set edge_ps = "$&edge_ps"
end
compose delta values $offsets
let delta = delta - 100
compose vheld values $held
let vheld = vheld - 10
let early = vheld[0]
let late = vheld[length(vheld) - 1]
let frac = (vheld - (early + late) / 2) / ((early - late) / 2)
set found = 1
foreach target 0.8 0 -0.8
  let cross = -1e9
  let k = 0
  while k lt length(frac) - 1
    if frac[k] ge $target
      if frac[k + 1] lt $target
        let cross = delta[k] + (delta[k + 1] - delta[k]) * (frac[k] - $target) / (frac[k] - frac[k + 1])
      end
    end
    let k = k + 1
  end
  if cross = -1e9
    set found = 0
  end
  if $target = 0.8
    let t_start = cross
  end
  if $target = 0
    let t_mid = cross
  end
  if $target = -0.8
    let t_stop = cross
  end
end
let step_at = t_mid + 165 - $edge_ps
let aperture_ps = t_stop - t_start
let held_mv = 1000 * (early - late) / 2
let memory_mv = 1000 * (early + late) / 2
let memory_in_mv = 0.2 * memory_mv / held_mv
* A sweep that never crosses a level prints none of these, so no figure comes from it.
if $found = 1
  echo "sample_ps = $&step_at"
  echo "aperture_ps = $&aperture_ps"
  echo "held_mv = $&held_mv"
  echo "memory_mv = $&memory_mv"
  echo "memory_in_mv = $&memory_in_mv"
else
  echo "aperture: the step sweep does not cross every level"
end
alterparam astep = 0
alterparam apre = 0
alterparam vth = 0
alterparam amp = 0.2
alterparam tstep = 150p

* smallest input that resolves, at code 0 and around the threshold of code 107
foreach code 0 107
  if $code = 107
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b3 = 1
    alterparam b5 = 1
    alterparam b6 = 1
    alterparam amp = 1
    reset
    set low = 0.2575
    set step = 0.02
    foreach pass 1 2
      let high = $low + $step
      dc vd $low $&high $step
      let f = v(xs.prep) - v(xs.pren)
      let x = v(d)
      let root = x[0] - f[0] * (x[1] - x[0]) / (f[1] - f[0])
      let low = root - 0.5e-3
      set low = "$&low"
      set step = 1e-3
    end
    alterparam vth = $&root
  end
  set smallest = none
  foreach a 0.02 0.01 0.005 0.002
    alterparam amp = $a
    reset
    tran 1p 4n
    let vout = v(outp) - v(outn)
    linearize vout
    compose expect values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
    let errors = 0
    let n = 2
    while n lt 38
      let k = 65 + n * 100 + 70
      let got = vout[k] gt 0
      let want = expect[n]
      if got ne want
        let errors = errors + 1
      end
      let n = n + 1
    end
    let amv = $a * 1e6
    echo "errors_code{$code}_{$&amv}uv = $&errors"
    if errors = 0
      set smallest = $&amv
    end
  end
  echo "min_input_code{$code}_uv = $smallest"
end
.endc
.end
