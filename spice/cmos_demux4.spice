* 1:4
* d is shifted in on ck. clk312 loads the word half a ck period after the
* shift, so q0 is the earliest of four bits.
.subckt cmos_demux4 d ck clk312 q0 q1 q2 q3 vdd vss
xin1 d din vdd vss cdm_inv
xin2 din dbuf vdd vss cdm_inv

xs0 dbuf ck s0 vdd vss cdm_dff
xs1 s0 ck s1 vdd vss cdm_dff
xs2 s1 ck s2 vdd vss cdm_dff
xs3 s2 ck s3 vdd vss cdm_dff

xq0 s3 clk312 q0 vdd vss cdm_dff
xq1 s2 clk312 q1 vdd vss cdm_dff
xq2 s1 clk312 q2 vdd vss cdm_dff
xq3 s0 clk312 q3 vdd vss cdm_dff

* WIRES
xwck ck vss cparasitic C=3f
xwclk clk312 vss cparasitic C=3f
xws0 s0 vss cparasitic C=2f
xws1 s1 vss cparasitic C=2f
xws2 s2 vss cparasitic C=2f
xws3 s3 vss cparasitic C=2f
.ends

* INPUT LOAD OF ONE 1:4
.subckt cmos_demux4_load d vdd vss
xin1 d din vdd vss cdm_inv
.ends

* DIVIDER BY FOUR
* Two-stage Johnson counter on the falling edge of ck. Every state is in the
* cycle, so it needs no reset.
.subckt cdm_clk ck clk312 vdd vss
xinv ck ckb vdd vss cdm_inv
xa next ckb qa vdd vss cdm_dff
xb qa ckb qb vdd vss cdm_dff
xfb qb next vdd vss cdm_inv

* OUTPUT BUFFER
xo1 qb qbb vdd vss cdm_inv
xo2 qbb clk312 vdd vss cdm_inv m=4
xwck ckb vss cparasitic C=2f
xwclk clk312 vss cparasitic C=20f
.ends
