.subckt pd dp dn clkp clkn u1p u1n u2p u2n u3p u3n u4p u4n vcc vss vbn
* Modified triwave detector after Bulzacchelli, sections 4.3 and 5.2 and appendix A.4

* CLOCK
* The latches take the tree's clock with no replica of t_lim - t_pre. The largest eye
* opening sits before the crossings' mid-point plus half a UI, and a three-stage
* replica (13.6 ps) left the slicers sampling too early at typical. The detector trim
* takes out what remains over corners and mismatch.

* U4 MASTER AND SLAVE
xu4m dp dn clkn clkp m4p m4n vcc vss vbn pd_latch
xu4s m4p m4n clkp clkn q4p q4n vcc vss vbn pd_latch

* U5 FALLING EDGE, U6 RISING EDGE, U7 FALLING EDGE
xu5 q4p q4n clkn clkp q5p q5n vcc vss vbn pd_latch
xu6 q5p q5n clkp clkn q6p q6n vcc vss vbn pd_latch
xu7 q6p q6n clkn clkp q7p q7n vcc vss vbn pd_latch

* DATA DELAY
xdel dp dn ddp ddn vcc vss vbn pd_delay

* XORS
* The signal that starts each pulse enters input a, the one that ends it input b,
* so the a-to-b skew adds the same width to all four pulses, and it cancels because
* the pump weighs them +1, -1, -1, +1. U4 repeats U2's pulse one clock period later,
* which takes the clock's duty cycle out of the null but for -(D - 0.5) UI.
xu1 ddp ddn q4p q4n u1p u1n vcc vss vbn pd_xor
xu2 q4p q4n q5p q5n u2p u2n vcc vss vbn pd_xor
xu3 q5p q5n q6p q6n u3p u3n vcc vss vbn pd_xor
xu4 q6p q6n q7p q7n u4p u4n vcc vss vbn pd_xor

* LOAD TRIM
* Q7 drives less than Q4, Q5 and Q6, so it gets the difference as MIM.
xcq7p q7p vss cap_cmim w=2.45e-6 l=2.45e-6 m=1
xcq7n q7n vss cap_cmim w=2.45e-6 l=2.45e-6 m=1

* WIRES
xwc1 clkp vss cparasitic C=6f
xwc2 clkn vss cparasitic C=6f
xwm1 m4p vss cparasitic C=2f
xwm2 m4n vss cparasitic C=2f
xwq1 q4p vss cparasitic C=4f
xwq2 q4n vss cparasitic C=4f
xwq3 q5p vss cparasitic C=4f
xwq4 q5n vss cparasitic C=4f
xwq5 q6p vss cparasitic C=4f
xwq6 q6n vss cparasitic C=4f
xwq7 q7p vss cparasitic C=2f
xwq8 q7n vss cparasitic C=2f
xwd1 ddp vss cparasitic C=2f
xwd2 ddn vss cparasitic C=2f

.ends pd
