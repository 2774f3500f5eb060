* CMOS 1:4 at 1.25 Gb/s behind its converters
.include corner.spice
.include cells.spice
.include ../spice/cmos_demux4.spice

* TIMING
* c1 rises at tc1 + 800p*k at the port. The demux8 output driving d changes
* tout after that edge.
.param tc1=60p tout=80p ramp=40p swing=0.3 rdata=1k rclock=600

* SUPPLIES AND BIAS FIXTURE
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vcc vbn 0.5m
xfixq vbn vbn fixture vss npn13G2 Nx=1
xfixr fixture vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0

* DATA SOURCE
* Thevenin equivalent of a last-stage demux latch, 0.3 mA into 1 k
vbits bits 0 pwl(
+ 0p 1 1580p 1 1620p -1 6380p -1 6420p 1 7180p 1 7220p -1 11180p -1 11220p 1 12780p 1 12820p -1
+ 15980p -1 16020p 1 16780p 1 16820p -1 17580p -1 17620p 1 18380p 1 18420p -1 20780p -1 20820p 1
+ 23980p 1 24020p -1 25580p -1 25620p 1 26380p 1 26420p -1 28780p -1 28820p 1 29580p 1 29620p -1
+ 30380p -1 30420p 1 31980p 1 32020p -1 33580p -1 33620p 1 35980p 1 36020p -1 36780p -1 36820p 1
+ 37580p 1 37620p -1
+ ) td={tc1+tout}
bdp sdp 0 v={vcc}-{swing}/2+{swing}/2*v(bits)
bdn sdn 0 v={vcc}-{swing}/2-{swing}/2*v(bits)
rdp sdp qp {rdata}
rdn sdn qn {rdata}

* CLOCK SOURCE
* c1 from the CML divider chain, 0.5 mA into 600 ohm
vc1p sc1p 0 pulse({vcc-swing} {vcc} {tc1-ramp/2} {ramp} {ramp} {400p-ramp} 800p)
vc1n sc1n 0 pulse({vcc} {vcc-swing} {tc1-ramp/2} {ramp} {ramp} {400p-ramp} 800p)
rc1p sc1p c1p {rclock}
rc1n sc1n c1n {rclock}

* CONVERTERS
* The clock converter takes c1 swapped, so ck rises half a period after c1 and
* samples d in the middle of its bit.
vmeasc vdd vddc 0
xcd qp qn d vcc vddc vss vbn cml2cmos
xcc c1n c1p ck vcc vddc vss vbn cml2cmos
xwd d vss cparasitic C=10f
xwck ck vss cparasitic C=10f

* DEVICE UNDER TEST
vmeasd vdd vddd 0
vmeask vdd vddk 0
xdut d ck clk312 q0 q1 q2 q3 vddd vss cmos_demux4
xclk ck clk312 vddk vss cdm_clk

* LOADS
xl0 q0 y0 vdd vss cdm_inv
xl1 q1 y1 vdd vss cdm_inv
xl2 q2 y2 vdd vss cdm_inv
xl3 q3 y3 vdd vss cdm_inv
xw0 q0 vss cparasitic C=5f
xw1 q1 vss cparasitic C=5f
xw2 q2 vss cparasitic C=5f
xw3 q3 vss cparasitic C=5f

.tran 5p 38400p

.control
run
compose sent values 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0
let half = v(vdd)[0] / 2

* WORD CHECK
* Shift edge m takes bit m. The load edge comes from the falling ck edge after
* it, so the word it loads is bits m-3..m.
meas tran shift0 when v(ck)=$&half rise=1 > /dev/null
let errors = 0
let words = 0
let delay_min = 1
let delay_max = 0
let j = 2
while j le 10
  meas tran edge when v(clk312)=$&half rise=$&j > /dev/null
  let m = floor((edge - shift0 - 400e-12) / 800e-12)
  let at = edge + 1.6e-9
  meas tran b0 find v(q0) at=$&at > /dev/null
  meas tran b1 find v(q1) at=$&at > /dev/null
  meas tran b2 find v(q2) at=$&at > /dev/null
  meas tran b3 find v(q3) at=$&at > /dev/null
  let errors = errors + abs((b0 gt half) - sent[m - 3])
  let errors = errors + abs((b1 gt half) - sent[m - 2])
  let errors = errors + abs((b2 gt half) - sent[m - 1])
  let errors = errors + abs((b3 gt half) - sent[m])
  let words = words + 1
  let to = edge + 1.5e-9
  foreach name q0 q1 q2 q3
    let change = 0
    meas tran change when v($name)=$&half cross=1 from=$&edge to=$&to > /dev/null
    if change gt 0
      let delay_min = min(delay_min, change - edge)
      let delay_max = max(delay_max, change - edge)
    end
  end
  let j = j + 1
end
let bits_checked = 4 * words
print bits_checked errors
print delay_min delay_max

* INPUT MARGIN
* Time from the last d edge to each shift edge (setup) and on to the next d edge (hold)
let setup = 1
let hold = 1
let i = 3
while i le 40
  meas tran clock when v(ck)=$&half rise=$&i > /dev/null
  meas tran before when v(xdut.dbuf)=$&half cross=last to=$&clock > /dev/null
  meas tran after when v(xdut.dbuf)=$&half cross=1 from=$&clock > /dev/null
  let setup = min(setup, clock - before)
  let hold = min(hold, after - clock)
  let i = i + 1
end
print setup hold

* SUPPLY
meas tran i_demux4 avg i(vmeasd) from=4n
meas tran i_clock avg i(vmeask) from=4n
meas tran i_converters avg i(vmeasc) from=4n
.endc
.end
