* demux8 with a 10 Gb/s PRBS7 stream and a CML clock chain stand-in
.include corner.spice
.include cells.spice
.include ../spice/demux8.spice
.include ../spice/cmos_demux4.spice

* TIMING
* 10 GHz rising edges at 0, 100p, 200p and so on. Each time below is the port
* crossing. c1 rises at tc1 + 800p*k, which starts a word.
.param tdata=35p tc5=20p tc2=40p tc1=60p
.param ramp=20p swing=0.3 rsource=300

* SUPPLIES AND BIAS FIXTURE
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vcc vbn 0.5m
xfixq vbn vbn fixture vss npn13G2 Nx=1
xfixr fixture vss vss rppd w=1e-6 l=0.5e-6 m=1 b=0

* DATA SOURCE
* Thevenin equivalent of a 1 mA CML gate with 300 ohm loads
vbits bits 0 pwl(
+ 0p 1 690p 1 710p -1 1290p -1 1310p 1 1390p 1 1410p -1 1890p -1 1910p 1 2090p 1 2110p -1 2490p -1
+ 2510p 1 2590p 1 2610p -1 2690p -1 2710p 1 2790p 1 2810p -1 3090p -1 3110p 1 3490p 1 3510p -1
+ 3690p -1 3710p 1 3790p 1 3810p -1 4090p -1 4110p 1 4190p 1 4210p -1 4290p -1 4310p 1 4490p 1
+ 4510p -1 4690p -1 4710p 1 4990p 1 5010p -1 5090p -1 5110p 1 5190p 1 5210p -1 5290p -1 5310p 1
+ 5390p 1 5410p -1 5590p -1 5610p 1 6090p 1 6110p -1 6190p -1 6210p 1 6290p 1 6310p -1 6690p -1
+ 6710p 1 6990p 1 7010p -1 7290p -1 7310p 1 7390p 1 7410p -1 7590p -1 7610p 1 7690p 1 7710p -1
+ 7890p -1 7910p 1 8090p 1 8110p -1 8190p -1 8210p 1 8390p 1 8410p -1 8490p -1 8510p 1 8590p 1
+ 8610p -1 8690p -1 8710p 1 8890p 1 8910p -1 8990p -1 9010p 1 9390p 1 9410p -1 9490p -1 9510p 1
+ 9690p 1 9710p -1 9990p -1 10010p 1 10190p 1 10210p -1 10290p -1 10310p 1 10390p 1 10410p -1
+ 10590p -1 10610p 1 10690p 1 10710p -1 10790p -1 10810p 1 11090p 1 11110p -1 11190p -1 11210p 1
+ 11490p 1 11510p -1 11690p -1 11710p 1 11890p 1 11910p -1 12090p -1 12110p 1 12190p 1 12210p -1
+ 12290p -1 12310p 1 12390p 1 12410p -1 12490p -1 12510p 1 12590p 1 12610p -1 12690p -1 12710p 1
+ 13390p 1 13410p -1
+ ) td={tdata}
bdp sdp 0 v={vcc}-{swing}/2+{swing}/2*v(bits)
bdn sdn 0 v={vcc}-{swing}/2-{swing}/2*v(bits)
rdp sdp dp {rsource}
rdn sdn dn {rsource}

* CLOCK SOURCES
vc5p sc5p 0 pulse({vcc-swing} {vcc} {tc5-ramp/2} {ramp} {ramp} {100p-ramp} 200p)
vc5n sc5n 0 pulse({vcc} {vcc-swing} {tc5-ramp/2} {ramp} {ramp} {100p-ramp} 200p)
vc2p sc2p 0 pulse({vcc-swing} {vcc} {tc2-ramp/2} {ramp} {ramp} {200p-ramp} 400p)
vc2n sc2n 0 pulse({vcc} {vcc-swing} {tc2-ramp/2} {ramp} {ramp} {200p-ramp} 400p)
vc1p sc1p 0 pulse({vcc-swing} {vcc} {tc1-ramp/2} {ramp} {ramp} {400p-ramp} 800p)
vc1n sc1n 0 pulse({vcc} {vcc-swing} {tc1-ramp/2} {ramp} {ramp} {400p-ramp} 800p)
rc5p sc5p c5p {rsource}
rc5n sc5n c5n {rsource}
rc2p sc2p c2p {rsource}
rc2n sc2n c2n {rsource}
rc1p sc1p c1p {rsource}
rc1n sc1n c1n {rsource}

* DEVICE UNDER TEST
vmeas vcc vccdut 0
xdut dp dn c5p c5n c2p c2n c1p c1n q0p q0n q1p q1n q2p q2n q3p q3n
+ q4p q4n q5p q5n q6p q6n q7p q7n vccdut vss vbn demux8

* LOADS
* Each output drives its converter, which drives the input of a 1:4
xc0 q0p q0n o0 vcc vdd vss vbn cml2cmos
xl0 o0 vdd vss cmos_demux4_load
xc1 q1p q1n o1 vcc vdd vss vbn cml2cmos
xl1 o1 vdd vss cmos_demux4_load
xc2 q2p q2n o2 vcc vdd vss vbn cml2cmos
xl2 o2 vdd vss cmos_demux4_load
xc3 q3p q3n o3 vcc vdd vss vbn cml2cmos
xl3 o3 vdd vss cmos_demux4_load
xc4 q4p q4n o4 vcc vdd vss vbn cml2cmos
xl4 o4 vdd vss cmos_demux4_load
xc5 q5p q5n o5 vcc vdd vss vbn cml2cmos
xl5 o5 vdd vss cmos_demux4_load
xc6 q6p q6n o6 vcc vdd vss vbn cml2cmos
xl6 o6 vdd vss cmos_demux4_load
xc7 q7p q7n o7 vcc vdd vss vbn cml2cmos
xl7 o7 vdd vss cmos_demux4_load

.tran 5p 13.6n

.control
run
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0

* DIFFERENTIAL SIGNALS
let data = v(dp) - v(dn)
let c1 = v(c1p) - v(c1n)
let clock5 = v(xdut.k5p) - v(xdut.k5n)
let clock2 = v(xdut.k2p) - v(xdut.k2n)
let clock1 = v(xdut.k1ap) - v(xdut.k1an)
let a0 = v(xdut.a0p) - v(xdut.a0n)
let a1 = v(xdut.a1p) - v(xdut.a1n)
let b00 = v(xdut.b00p) - v(xdut.b00n)
let b01 = v(xdut.b01p) - v(xdut.b01n)
let b10 = v(xdut.b10p) - v(xdut.b10n)
let b11 = v(xdut.b11p) - v(xdut.b11n)
let q0 = v(q0p) - v(q0n)
let q1 = v(q1p) - v(q1n)
let q2 = v(q2p) - v(q2n)
let q3 = v(q3p) - v(q3n)
let q4 = v(q4p) - v(q4n)
let q5 = v(q5p) - v(q5n)
let q6 = v(q6p) - v(q6n)
let q7 = v(q7p) - v(q7n)

* WORD CHECK
* With the timing above, the word that follows the c1 rising edge at tc1 + 800p*w
* starts with bit 8w - 10, the bit that reached dp 1025 ps before that edge. Each
* output is read 480 ps after the edge, the middle of its valid window.
meas tran edge1 when c1=0 rise=1 > /dev/null
let errors = 0
let words = 0
let w = 3
while w le 15
  let at = edge1 + 800e-12 * w + 480e-12
  let first = 8 * w - 10
  meas tran s0 find q0 at=$&at > /dev/null
  meas tran s1 find q1 at=$&at > /dev/null
  meas tran s2 find q2 at=$&at > /dev/null
  meas tran s3 find q3 at=$&at > /dev/null
  meas tran s4 find q4 at=$&at > /dev/null
  meas tran s5 find q5 at=$&at > /dev/null
  meas tran s6 find q6 at=$&at > /dev/null
  meas tran s7 find q7 at=$&at > /dev/null
  let errors = errors + abs((s0 gt 0) - sent[first])
  let errors = errors + abs((s1 gt 0) - sent[first + 1])
  let errors = errors + abs((s2 gt 0) - sent[first + 2])
  let errors = errors + abs((s3 gt 0) - sent[first + 3])
  let errors = errors + abs((s4 gt 0) - sent[first + 4])
  let errors = errors + abs((s5 gt 0) - sent[first + 5])
  let errors = errors + abs((s6 gt 0) - sent[first + 6])
  let errors = errors + abs((s7 gt 0) - sent[first + 7])
  let words = words + 1
  let w = w + 1
end
let bits_checked = 8 * words
print bits_checked errors

* OUTPUT WINDOW
* Earliest and latest output crossing after the c1 rising edge, over all eight
* outputs. An output is valid from the latest crossing to the next edge plus the
* earliest one.
let change_min = 1
let change_max = 0
let w = 3
while w le 15
  let from = edge1 + 800e-12 * w
  let to = from + 400e-12
  foreach name q0 q1 q2 q3 q4 q5 q6 q7
    let change = 0
    meas tran change when $name=0 cross=1 from=$&from to=$&to > /dev/null
    if change gt 0
      let change = change - from
      if change lt change_min
        let change_min = change
      end
      if change gt change_max
        let change_max = change
      end
    end
  end
  let w = w + 1
end
let valid_from = change_max
let valid_to = change_min + 800e-12
let change_first = change_min
print change_first valid_from valid_to

* STAGE MARGINS
* For every sampling edge at a latch clock input, the time back to the last data
* crossing (setup) and on to the next one (hold). The smallest of each is printed.
let setup1 = 1
let hold1 = 1
let i = 20
while i le 120
  meas tran clock when clock5=0 cross=$&i > /dev/null
  meas tran before when data=0 cross=last to=$&clock > /dev/null
  meas tran after when data=0 cross=1 from=$&clock > /dev/null
  let setup1 = min(setup1, clock - before)
  let hold1 = min(hold1, after - clock)
  let i = i + 1
end
let setup2 = 1
let hold2 = 1
let i = 10
while i le 60
  meas tran clock when clock2=0 cross=$&i > /dev/null
  foreach name a0 a1
    meas tran before when $name=0 cross=last to=$&clock > /dev/null
    meas tran after when $name=0 cross=1 from=$&clock > /dev/null
    let setup2 = min(setup2, clock - before)
    let hold2 = min(hold2, after - clock)
  end
  let i = i + 1
end
let setup3 = 1
let hold3 = 1
let i = 5
while i le 30
  meas tran clock when clock1=0 cross=$&i > /dev/null
  foreach name b00 b01 b10 b11
    meas tran before when $name=0 cross=last to=$&clock > /dev/null
    meas tran after when $name=0 cross=1 from=$&clock > /dev/null
    let setup3 = min(setup3, clock - before)
    let hold3 = min(hold3, after - clock)
  end
  let i = i + 1
end
print setup1 hold1 setup2 hold2 setup3 hold3

* OUTPUT SWING
meas tran swing_q0 max q0 from=2n

* SUPPLY
* Converter currents are not included.
meas tran i_vcc avg i(vmeas) from=2n
.endc
.end
