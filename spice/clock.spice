.subckt clktree ckp ckn rst_n s1p s1n s2p s2n s3p s3n pdp pdn c5p c5n c2p c2n c1p c1n vcc vdd vss vbn

* ROOT BUFFER
* two cells in parallel, 4 mA into 75 ohm, for the five buffers it drives
xroot1 ckp ckn rp rn vcc vss vbn clk_buf
xroot2 ckp ckn rp rn vcc vss vbn clk_buf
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
