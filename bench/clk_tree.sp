clk_tree: clock input, phase shifter and clock tree, delays and divider start after reset
.include corner.spice
.include cells.spice
.include ../spice/ps.spice
.include ../spice/clock.spice

* SLICER AND DETECTOR CLOCK STAND-IN
* one CML pair with its wire, as a slicer latch or a detector latch presents
.subckt clk_load inp inn vcc vss vbn
xq1 vcc inp tail vss npn13G2 Nx=1
xq2 vcc inn tail vss npn13G2 Nx=1
xq3 tail vbn tail_e vss npn13G2 Nx=2
xr3 tail_e vss vss rppd w=2e-6 l=0.5e-6 m=1 b=0
xwp inp vss cparasitic C=10f
xwn inn vss cparasitic C=10f
.ends clk_load

* SUPPLIES AND BIAS
* The operating point of the chain does not converge, so the run starts from zero
* with the supplies and then the bias ramped and the DC blocks charged to the termination level.
vcc vcc 0 pwl(0 0 0.15n {vcc})
vdd vdd 0 pwl(0 0 0.15n {vdd})
vss vss 0 0
ibias vcc vbref pwl(0 0 0.15n 0 0.25n 0.5m)
xqref vbref vbref vbref_e vss npn13G2 Nx=1
xrref vbref_e vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0
* the buffer holds vbn at the fixture voltage whatever the tails' base current
ebias vbn 0 vbref 0 1

* REFERENCE CLOCK
* 600 mVppd into the terminations, 20 ps ramps, through DC blocks and pad capacitance
vsp srcp 0 pulse(-0.3 0.3 0 20p 20p 30p 100p)
vsn srcn 0 pulse(0.3 -0.3 0 20p 20p 30p 100p)
rsp srcp blkp 50
rsn srcn blkn 50
cbp blkp padp 10n ic={-0.8*vcc}
cbn blkn padn 10n ic={-0.8*vcc}
cpp padp 0 200f
cpn padn 0 200f
xin padp padn inp inn vccin vss vbn clk_in

* PHASE SHIFTER AT THE CENTRE, KICK IDLE
vctlp ctlp vcc -1.1
vctln ctln vcc -1.1
vkickp kicksp vcc -0.3
vkickn kicksn vcc 0
rkickp kicksp kickp 150
rkickn kicksn kickn 150
* a separate feed for each block's supply current
vccps vcc vccps 0
vcctree vcc vcctree 0
vccin vcc vccin 0
xps inp inn ckp ckn ctlp ctln kickp kickn vccps vss vbn ps
* about 100 um from the shifter to the root buffer
xwckp ckp vss cparasitic C=10f
xwckn ckn vss cparasitic C=10f

* RESET
* released at an arbitrary phase of the clock, from a CMOS driver of about 500 ohm
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + 30p} {vdd})
rrst rstsrc rst_n 500
.param trelease=1.537n

* CLOCK TREE AND LOADS
xtree ckp ckn rst_n s1p s1n s2p s2n s3p s3n pdp pdn c5p c5n c2p c2n c1p c1n vcctree vdd vss vbn clktree
xl1 s1p s1n vcc vss vbn clk_load
xl2 s2p s2n vcc vss vbn clk_load
xl3 s3p s3n vcc vss vbn clk_load
xlpd pdp pdn vcc vss vbn clk_load
* each divided clock drives the first delay stage of both demultiplexers' clock lines
xd5m c5p c5n d5mp d5mn vcc vss vbn dmx_delay
xd5l c5p c5n d5lp d5ln vcc vss vbn dmx_delay
xd2m c2p c2n d2mp d2mn vcc vss vbn dmx_delay
xd2l c2p c2n d2lp d2ln vcc vss vbn dmx_delay
xd1m c1p c1n d1mp d1mn vcc vss vbn dmx_delay
xd1l c1p c1n d1lp d1ln vcc vss vbn dmx_delay
xwc5p c5p vss cparasitic C=20f
xwc5n c5n vss cparasitic C=20f
xwc2p c2p vss cparasitic C=20f
xwc2n c2n vss cparasitic C=20f
xwc1p c1p vss cparasitic C=30f
xwc1n c1n vss cparasitic C=30f

.control
set noaskquit
tran 0.25p 5n 0 0.5p uic
let ck = v(ckp) - v(ckn)
let s1 = v(s1p) - v(s1n)
let s2 = v(s2p) - v(s2n)
let s3 = v(s3p) - v(s3n)
let pd = v(pdp) - v(pdn)
let c5 = v(c5p) - v(c5n)
let c2 = v(c2p) - v(c2n)
let c1 = v(c1p) - v(c1n)

* 10 GHz delays and duty cycle, before the reset is released
meas tran tck when ck=0 rise=1 from=1.0n
foreach out s1 s2 s3 pd
  meas tran tr when $out=0 rise=1 from=$&tck
  meas tran tf when $out=0 fall=1 from=$&tr
  meas tran tn when $out=0 rise=1 from=$&tf
  let delay = (tr - tck) * 1e12
  let duty = 100 * (tf - tr) / (tn - tr)
  echo "delay_{$out}_ps = $&delay"
  echo "duty_{$out}_pct = $&duty"
end
meas tran tfck when ck=0 fall=1 from=$&tck
meas tran tnck when ck=0 rise=1 from=$&tfck
let duty = 100 * (tfck - tck) / (tnck - tck)
echo "duty_ck_pct = $&duty"

* divided clocks held while rst_n is low
foreach out c5 c2 c1
  meas tran lo min $out from=0.6n to=1.5n
  meas tran hi max $out from=0.6n to=1.5n
  echo "held_{$out}_min_v = $&lo"
  echo "held_{$out}_max_v = $&hi"
end

* first rising edge after the release, counted in rising edges of ckp from the
* first one after rst_n crosses half of vdd (edge 0)
meas tran trel when v(rst_n)=0.6 rise=1
meas tran tck0 when ck=0 rise=1 from=$&trel
foreach out c5 c2 c1
  meas tran tfirst when $out=0 rise=1 from=$&trel
  let edges = floor((tfirst - tck0) / 100p)
  let delay = (tfirst - tck0 - edges * 100p) * 1e12
  echo "edge_{$out} = $&edges"
  echo "delay_{$out}_ps = $&delay"
end
* periods from the second and third rising edges after the release, so that the
* 800 ps of c1 fits in the run at every corner; a missing edge prints none
foreach out c5 c2 c1
  let ta = -1
  let tb = -1
  meas tran ta when $out=0 rise=2 from=$&trel
  meas tran tb when $out=0 rise=3 from=$&trel
  if ta > 0 and tb > ta
    let period = (tb - ta) * 1e12
    echo "period_{$out}_ps = $&period"
  else
    echo "period_{$out}_ps = none"
  end
end

* divider tails, master and slave, over the running part after the release
foreach div xdiv1 xdiv2 xdiv3
  let vce_m = v(xtree.{$div}.mc) - v(xtree.{$div}.mc_e)
  let vce_s = v(xtree.{$div}.sc) - v(xtree.{$div}.sc_e)
  let vbc_m = v(vbn) - v(xtree.{$div}.mc)
  let vbc_s = v(vbn) - v(xtree.{$div}.sc)
  meas tran vce_m_min min vce_m from=3n to=5n
  meas tran vce_s_min min vce_s from=3n to=5n
  meas tran vbc_m_max max vbc_m from=3n to=5n
  meas tran vbc_s_max max vbc_s from=3n to=5n
  let vce = min(vce_m_min, vce_s_min)
  let vbc = max(vbc_m_max, vbc_s_max)
  echo "tail_vce_{$div}_v = $&vce"
  echo "tail_vbc_{$div}_v = $&vbc"
end

meas tran icc_ps avg i(vccps) from=3.2n to=4.8n
meas tran icc_tree avg i(vcctree) from=3.2n to=4.8n
meas tran icc_in avg i(vccin) from=3.2n to=4.8n
meas tran idd_tree avg i(vdd) from=3.2n to=4.8n
.endc
.end
