thermometer to Gray at 10 GBd
.include corner.spice
.include cells.spice
.include ../spice/therm2gray.spice

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vccd vccd 0 {vcc}
Ibias vccd vbn 0.5m
Xqb vbn vbn eb 0 npn13G2 Nx=1
Xrb eb 0 0 rppd w=1u l=0.5u m=1 b=0

* THERMOMETER BITS OF THE PRBS7 SYMBOLS
* Each bit passes a CML buffer of its own, which gives real edges and source impedance.
Vs1 s1 0 pwl(0 1 390p 1 410p -1 590p -1 610p 1 690p 1 710p -1 890p -1 910p 1 1090p 1 1110p -1
+ 1190p -1 1210p 1 1390p 1 1410p -1 1490p -1 1510p 1 1890p 1 1910p -1 1990p -1 2010p 1 2690p 1
+ 2710p -1 2790p -1 2810p 1)
Vs2 s2 0 pwl(0 1 390p 1 410p -1 990p -1 1010p 1 1090p 1 1110p -1 1590p -1 1610p 1 1790p 1 1810p
+ -1 2190p -1 2210p 1 2290p 1 2310p -1 2390p -1 2410p 1 2490p 1 2510p -1 2790p -1 2810p 1)
Vs3 s3 0 pwl(0 -1 290p -1 310p 1 390p 1 410p -1 990p -1 1010p 1 1090p 1 1110p -1 1690p -1 1710p
+ 1 1790p 1 1810p -1 2190p -1 2210p 1 2290p 1 2310p -1 2990p -1 3010p 1)
Ebp1 d1p 0 value={vcc - 0.15 + 0.15 * v(s1)}
Ebn1 d1n 0 value={vcc - 0.15 - 0.15 * v(s1)}
Ebp2 d2p 0 value={vcc - 0.15 + 0.15 * v(s2)}
Ebn2 d2n 0 value={vcc - 0.15 - 0.15 * v(s2)}
Ebp3 d3p 0 value={vcc - 0.15 + 0.15 * v(s3)}
Ebn3 d3n 0 value={vcc - 0.15 - 0.15 * v(s3)}
Xd1 d1p d1n t1p t1n vccd 0 vbn t2g_buf
Xd2 d2p d2n t2p t2n vccd 0 vbn t2g_buf
Xd3 d3p d3n t3p t3n vccd 0 vbn t2g_buf

* CONVERTER, LOADED BY LATCH INPUTS
Xt t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn vcc 0 vbn therm2gray
Vclp ckp 0 {vcc}
Vcln ckn 0 {vcc-0.3}
Xlm msbp msbn ckn ckp qm1 qm2 vccd 0 vbn slc_dff
Xll lsbp lsbn ckn ckp ql1 ql2 vccd 0 vbn slc_dff

.control
tran 1p 3.3n
let t1 = v(t1p) - v(t1n)
let t2 = v(t2p) - v(t2n)
let t3 = v(t3p) - v(t3n)
let msb = v(msbp) - v(msbn)
let lsb = v(lsbp) - v(lsbn)
meas tran icc avg i(vcc) from=0.5n to=3.3n
let icc_ma = -icc * 1000
echo "icc_ma = $&icc_ma"

* delays of isolated transitions
let sum = 0
let count = 0
foreach n 4 10 11 16 18 22 23 24 25 28
  let t = $n * 100e-12 - 20e-12
  let d = 0
  meas tran d trig t2 val=0 td=$&t cross=1 targ msb val=0 td=$&t cross=1
  let sum = sum + d
  let count = count + 1
end
let msb_ps = sum / count * 1e12
let sum = 0
let count = 0
foreach n 6 7 9 12 14 15 19 20 27 28
  let t = $n * 100e-12 - 20e-12
  let d = 0
  meas tran d trig t1 val=0 td=$&t cross=1 targ lsb val=0 td=$&t cross=1
  let sum = sum + d
  let count = count + 1
end
let lsb_t1_ps = sum / count * 1e12
let sum = 0
let count = 0
foreach n 3 10 17 18 22 23 30
  let t = $n * 100e-12 - 20e-12
  let d = 0
  meas tran d trig t3 val=0 td=$&t cross=1 targ lsb val=0 td=$&t cross=1
  let sum = sum + d
  let count = count + 1
end
let lsb_t3_ps = sum / count * 1e12
let skew_t1_ps = lsb_t1_ps - msb_ps
let skew_t3_ps = lsb_t3_ps - msb_ps
echo "msb_delay_ps = $&msb_ps"
echo "lsb_delay_t1_ps = $&lsb_t1_ps"
echo "lsb_delay_t3_ps = $&lsb_t3_ps"
echo "skew_t1_ps = $&skew_t1_ps"
echo "skew_t3_ps = $&skew_t3_ps"

* outputs at mid symbol
linearize msb lsb
compose msbx values 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1
compose lsbx values 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0
let errors = 0
let n = 1
while n lt 32
  let k = n * 100 + 70
  let gotm = msb[k] gt 0
  let gotl = lsb[k] gt 0
  let want = msbx[n]
  if gotm ne want
    let errors = errors + 1
  end
  let want = lsbx[n]
  if gotl ne want
    let errors = errors + 1
  end
  let n = n + 1
end
echo "gray_errors = $&errors"
.endc
.end
