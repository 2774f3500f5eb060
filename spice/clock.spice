.subckt clktree ckp ckn rst_n s1p s1n s2p s2n s3p s3n pdp pdn c5p c5n c2p c2n c1p c1n vcc vdd vss vbn

* DUTY-CYCLE RESTORER
* The ten-cell shifter's offsets leave several percent of duty-cycle error at its output in mismatch, and
* the detector aligns the data to its clock's falling edge. The root takes the clock through MIM capacitors,
* both sides returned to the shifter's own common mode, so the tree sees a clock with no mean and crosses
* at half periods. 200 fF and 1 kohm put the corner near 0.8 GHz, which costs 10 % of the amplitude and
* about 1 ps of phase lead at 10 GHz and settles within 1 ns of the clock's start.
xccp ckp acp cap_cmim w=11.5e-6 l=11.5e-6 m=1
xccn ckn acn cap_cmim w=11.5e-6 l=11.5e-6 m=1
xrap acp accm vss rppd w=1e-6 l=3.7e-6 m=1 b=0
xran acn accm vss rppd w=1e-6 l=3.7e-6 m=1 b=0
xrtp ckp accm vss rppd w=1e-6 l=19e-6 m=1 b=0
xrtn ckn accm vss rppd w=1e-6 l=19e-6 m=1 b=0

* ROOT BUFFER
* two cells in parallel, 4 mA into 75 ohm, for the five buffers it drives
xroot1 acp acn rp rn vcc vss vbn clk_buf
xroot2 acp acn rp rn vcc vss vbn clk_buf
* about 200 um of Metal3 to the five buffers
xwrp rp vss cparasitic C=20f
xwrn rn vss cparasitic C=20f

* MATCHED 10 GHZ OUTPUTS
xs1 rp rn s1p s1n vcc vss vbn clk_buf
xs2 rp rn s2p s2n vcc vss vbn clk_buf
xs3 rp rn s3p s3n vcc vss vbn clk_buf
xpd rp rn pdp pdn vcc vss vbn clk_buf
xdv rp rn dvp dvn vcc vss vbn clk_buf
xwdvp dvp vss cparasitic C=10f
xwdvn dvn vss cparasitic C=10f

* RESET RETIMING
* two flops clocked by the divider's own 10 GHz clock, then a driver with 600 mV swing
xrin rst_n ap an vcc vdd vss vbn clk_rstin
xsync1 ap an dvp dvn bp bn vcc vss vbn clk_dff
xsync2 bp bn dvp dvn cp cn vcc vss vbn clk_dff
xrdrv cp cn rh vcc vss vbn clk_rstdrv

* DIVIDERS
xdiv1 dvp dvn rh c5p c5n vcc vss vbn clk_div2
xdiv2 c5p c5n rh c2p c2n vcc vss vbn clk_div2
xdiv3 c2p c2n rh c1p c1n vcc vss vbn clk_div2
xwc5p c5p vss cparasitic C=5f
xwc5n c5n vss cparasitic C=5f
xwc2p c2p vss cparasitic C=5f
xwc2n c2n vss cparasitic C=5f
.ends clktree
