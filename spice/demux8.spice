* 1:2 STAGES
* Both outputs change on the rising edge of ck. q0 carries the bit taken on the
* falling edge before it (the earlier bit), q1 the bit taken on the rising edge.
.subckt dmx_demux2_fast dp dn ckp ckn q0p q0n q1p q1n vcc vss vbn
x1 dp dn ckp ckn m1p m1n vcc vss vbn dmx_latch_fast
x2 m1p m1n ckn ckp m2p m2n vcc vss vbn dmx_latch_fast
x3 m2p m2n ckp ckn q0p q0n vcc vss vbn dmx_latch_fast
x4 dp dn ckn ckp m3p m3n vcc vss vbn dmx_latch_fast
x5 m3p m3n ckp ckn q1p q1n vcc vss vbn dmx_latch_fast
.ends

.subckt dmx_demux2 dp dn ckp ckn q0p q0n q1p q1n vcc vss vbn
x1 dp dn ckp ckn m1p m1n vcc vss vbn dmx_latch
x2 m1p m1n ckn ckp m2p m2n vcc vss vbn dmx_latch
x3 m2p m2n ckp ckn q0p q0n vcc vss vbn dmx_latch
x4 dp dn ckn ckp m3p m3n vcc vss vbn dmx_latch
x5 m3p m3n ckp ckn q1p q1n vcc vss vbn dmx_latch
.ends

.subckt dmx_demux2_slow dp dn ckp ckn q0p q0n q1p q1n vcc vss vbn
x1 dp dn ckp ckn m1p m1n vcc vss vbn dmx_latch_slow
x2 m1p m1n ckn ckp m2p m2n vcc vss vbn dmx_latch_slow
x3 m2p m2n ckp ckn q0p q0n vcc vss vbn dmx_latch_slow
x4 dp dn ckn ckp m3p m3n vcc vss vbn dmx_latch_slow
x5 m3p m3n ckp ckn q1p q1n vcc vss vbn dmx_latch_slow
.ends

.subckt demux8 dp dn c5p c5n c2p c2n c1p c1n q0p q0n q1p q1n q2p q2n q3p q3n
+ q4p q4n q5p q5n q6p q6n q7p q7n vcc vss vbn

* CLOCK DELAY LINES
* The lines are set for dp changing 35 ps after a 10 GHz rising edge and for
* c5, c2 and c1 following that edge by 20, 40 and 60 ps, with c2 toggling on
* rising edges of c5 and c1 on rising edges of c2. Port to latch clock crossing
* is then about 75, 55 and 58 ps at typical, which puts every sampling edge
* mid-bit. The first two stages take their clocks swapped (ckp from the n side)
* so that no line needs 165 ps or more. Each dmx_delay adds about 20 ps.
xd51 c5p c5n d51p d51n vcc vss vbn dmx_delay
xd52 d51p d51n d52p d52n vcc vss vbn dmx_delay
xd53 d52p d52n d53p d53n vcc vss vbn dmx_delay
xf5 d53p d53n k5p k5n vcc vss vbn dmx_clkdrv

xd21 c2p c2n d21p d21n vcc vss vbn dmx_delay
xd22 d21p d21n d22p d22n vcc vss vbn dmx_delay
xf2 d22p d22n k2p k2n vcc vss vbn dmx_clkdrv

xd11 c1p c1n d11p d11n vcc vss vbn dmx_delay
xd12 d11p d11n d12p d12n vcc vss vbn dmx_delay
xf1a d12p d12n k1ap k1an vcc vss vbn dmx_clkdrv
xf1b d12p d12n k1bp k1bn vcc vss vbn dmx_clkdrv

* CLOCK WIRES, 50 TO 100 UM
xw5p k5p vss cparasitic C=5f
xw5n k5n vss cparasitic C=5f
xw2p k2p vss cparasitic C=10f
xw2n k2n vss cparasitic C=10f
xw1ap k1ap vss cparasitic C=10f
xw1an k1an vss cparasitic C=10f
xw1bp k1bp vss cparasitic C=10f
xw1bn k1bn vss cparasitic C=10f

* 10 GB/S TO 5 GB/S
* Outputs have 50 um of wire to the next stage.
xs1 dp dn k5n k5p a0p a0n a1p a1n vcc vss vbn dmx_demux2_fast
xwa0p a0p vss cparasitic C=5f
xwa0n a0n vss cparasitic C=5f
xwa1p a1p vss cparasitic C=5f
xwa1n a1n vss cparasitic C=5f

* 5 GB/S TO 2.5 GB/S
xs20 a0p a0n k2n k2p b00p b00n b01p b01n vcc vss vbn dmx_demux2
xs21 a1p a1n k2n k2p b10p b10n b11p b11n vcc vss vbn dmx_demux2
xwb00p b00p vss cparasitic C=5f
xwb00n b00n vss cparasitic C=5f
xwb01p b01p vss cparasitic C=5f
xwb01n b01n vss cparasitic C=5f
xwb10p b10p vss cparasitic C=5f
xwb10n b10n vss cparasitic C=5f
xwb11p b11p vss cparasitic C=5f
xwb11n b11n vss cparasitic C=5f

* 2.5 GB/S TO 1.25 GB/S
* Earlier halves go to q0..q3 and later ones to q4..q7, so qk carries the
* k-th bit of the word.
xs300 b00p b00n k1ap k1an q0p q0n q4p q4n vcc vss vbn dmx_demux2_slow
xs310 b10p b10n k1ap k1an q1p q1n q5p q5n vcc vss vbn dmx_demux2_slow
xs301 b01p b01n k1bp k1bn q2p q2n q6p q6n vcc vss vbn dmx_demux2_slow
xs311 b11p b11n k1bp k1bn q3p q3n q7p q7n vcc vss vbn dmx_demux2_slow
.ends
