slicer at 10 GBd
.include corner.spice
.include cells.spice
.include ../spice/slicer.spice

.param amp=0.2 vth=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0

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
Ep2 srcp sp value={(vth + amp * v(d)) / 2 - 0.4}
En2 srcn sp value={-(vth + amp * v(d)) / 2 - 0.4}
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
