.subckt pd dp dn clkp clkn u1p u1n u2p u2n u3p u3n vcc vss vbn
* Triwave detector after Bulzacchelli, sections 4.3 and 5.2

* CLOCK
* The latches take the tree's clock with no replica of t_lim - t_pre. The largest eye
* opening sits before the crossings' mid-point plus half a UI, and a three-stage
* replica (13.6 ps) left the slicers sampling too early at typical. The detector trim
* takes out what remains over corners and mismatch.

* U4 MASTER AND SLAVE
xu4m dp dn clkn clkp m4p m4n vcc vss vbn pd_latch
xu4s m4p m4n clkp clkn q4p q4n vcc vss vbn pd_latch

* U5 FALLING EDGE, U6 RISING EDGE
xu5 q4p q4n clkn clkp q5p q5n vcc vss vbn pd_latch
xu6 q5p q5n clkp clkn q6p q6n vcc vss vbn pd_latch

* DATA DELAY
xdel dp dn ddp ddn vcc vss vbn pd_delay

* XORS
* The signal that starts each pulse enters input a, the one that ends it input b,
* so the a-to-b skew adds the same width to all three pulses and cancels.
xu1 ddp ddn q4p q4n u1p u1n vcc vss vbn pd_xor
xu2 q4p q4n q5p q5n u2p u2n vcc vss vbn pd_xor
xu3 q5p q5n q6p q6n u3p u3n vcc vss vbn pd_xor

* LOAD TRIM
* Q6 drives less than Q4 and Q5, so it gets the difference as MIM.
xcq6p q6p vss cap_cmim w=2.45e-6 l=2.45e-6 m=1
xcq6n q6n vss cap_cmim w=2.45e-6 l=2.45e-6 m=1

* WIRES
xwc1 clkp vss cparasitic C=5f
xwc2 clkn vss cparasitic C=5f
xwm1 m4p vss cparasitic C=2f
xwm2 m4n vss cparasitic C=2f
xwq1 q4p vss cparasitic C=4f
xwq2 q4n vss cparasitic C=4f
xwq3 q5p vss cparasitic C=4f
xwq4 q5n vss cparasitic C=4f
xwq5 q6p vss cparasitic C=2f
xwq6 q6n vss cparasitic C=2f
xwd1 ddp vss cparasitic C=2f
xwd2 ddn vss cparasitic C=2f

.ends pd
