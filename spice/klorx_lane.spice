.subckt klorx_lane rxp rxn clkp clkn iref rst_n
+ term_trim0 term_trim1 term_trim2 term_trim3 term_trim4 pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 cp_rst cp_hold
+ thr_lo0 thr_lo1 thr_lo2 thr_lo3 thr_lo4 thr_lo5 thr_lo6 thr_lo7
+ thr_mid0 thr_mid1 thr_mid2 thr_mid3 thr_mid4 thr_mid5 thr_mid6 thr_mid7
+ thr_hi0 thr_hi1 thr_hi2 thr_hi3 thr_hi4 thr_hi5 thr_hi6 thr_hi7
+ m0p m0n m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n
+ l0p l0n l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n
+ d312_0 d312_1 d312_2 d312_3 clk312 vcc vdd vdd4 vss

* BIAS AND FRONT END
xbias iref vbn vcc vss bias
xterm rxp rxn term_trim0 term_trim1 term_trim2 term_trim3 term_trim4 vcc vdd vss term
xtrep term_trim0 term_trim1 term_trim2 term_trim3 term_trim4 iref term_rtop term_rbot vcc vdd vss term_rep
xtcmp term_rtop term_rbot term_cmp vcc vdd vss vbn term_cmp
xctle rxp rxn ctp ctn vcc vss vbn ctle
xlim ctp ctn limp limn vcc vss vbn limiter

* SLICERS
xslo ctp ctn s1p s1n thr_lo0 thr_lo1 thr_lo2 thr_lo3 thr_lo4 thr_lo5 thr_lo6 thr_lo7 t1p t1n vcc vdd vss vbn slicer
xsmid ctp ctn s2p s2n thr_mid0 thr_mid1 thr_mid2 thr_mid3 thr_mid4 thr_mid5 thr_mid6 thr_mid7 t2p t2n vcc vdd vss vbn slicer
xshi ctp ctn s3p s3n thr_hi0 thr_hi1 thr_hi2 thr_hi3 thr_hi4 thr_hi5 thr_hi6 thr_hi7 t3p t3n vcc vdd vss vbn slicer
xt2g t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn vcc vss vbn therm2gray

* CLOCK RECOVERY
xpd limp limn pdp pdn u1p u1n u2p u2n u3p u3n u4p u4n vcc vss vbn pd
xcp u1p u1n u2p u2n u3p u3n u4p u4n cp_rst cp_hold pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 ctlp ctln vcc vdd vss vbn cp
xclkin clkp clkn cinp cinn vcc vss vbn clk_in
* kick held off until the kick latches exist
xps cinp cinn psp psn ctlp ctln vss vcc vcc vss vbn ps
xtree psp psn rst_n s1p s1n s2p s2n s3p s3n pdp pdn c5p c5n c2p c2n c1p c1n vcc vdd vss vbn clktree

* DEMULTIPLEXERS
xdmm msbp msbn c5p c5n c2p c2n c1p c1n m0p m0n m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n vcc vss vbn demux8
xdml lsbp lsbn c5p c5n c2p c2n c1p c1n l0p l0n l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n vcc vss vbn demux8

* CMOS 1:4
xc2cm0 m0p m0n cmos_m0 vcc vdd vss vbn cml2cmos
xc2cm1 m1p m1n cmos_m1 vcc vdd vss vbn cml2cmos
xc2cm2 m2p m2n cmos_m2 vcc vdd vss vbn cml2cmos
xc2cm3 m3p m3n cmos_m3 vcc vdd vss vbn cml2cmos
xc2cm4 m4p m4n cmos_m4 vcc vdd vss vbn cml2cmos
xc2cm5 m5p m5n cmos_m5 vcc vdd vss vbn cml2cmos
xc2cm6 m6p m6n cmos_m6 vcc vdd vss vbn cml2cmos
xc2cm7 m7p m7n cmos_m7 vcc vdd vss vbn cml2cmos
xc2cl0 l0p l0n cmos_l0 vcc vdd vss vbn cml2cmos
xc2cl1 l1p l1n cmos_l1 vcc vdd vss vbn cml2cmos
xc2cl2 l2p l2n cmos_l2 vcc vdd vss vbn cml2cmos
xc2cl3 l3p l3n cmos_l3 vcc vdd vss vbn cml2cmos
xc2cl4 l4p l4n cmos_l4 vcc vdd vss vbn cml2cmos
xc2cl5 l5p l5n cmos_l5 vcc vdd vss vbn cml2cmos
xc2cl6 l6p l6n cmos_l6 vcc vdd vss vbn cml2cmos
xc2cl7 l7p l7n cmos_l7 vcc vdd vss vbn cml2cmos
* The clock converter takes c1 inverted, which leaves the 1:4 its hold margin.
xc2cclk c1n c1p ck1g25 vcc vdd vss vbn cml2cmos
xcdmclk ck1g25 clk312i vdd vss cdm_clk

* One 1:4 runs on its own supply, counted sixteen times for energy. The other fifteen
* converter outputs see only that 1:4's input load.
xcdm cmos_m0 ck1g25 clk312i d312_0 d312_1 d312_2 d312_3 vdd4 vss cmos_demux4
xcdlm1 cmos_m1 vdd vss cmos_demux4_load
xcdlm2 cmos_m2 vdd vss cmos_demux4_load
xcdlm3 cmos_m3 vdd vss cmos_demux4_load
xcdlm4 cmos_m4 vdd vss cmos_demux4_load
xcdlm5 cmos_m5 vdd vss cmos_demux4_load
xcdlm6 cmos_m6 vdd vss cmos_demux4_load
xcdlm7 cmos_m7 vdd vss cmos_demux4_load
xcdll0 cmos_l0 vdd vss cmos_demux4_load
xcdll1 cmos_l1 vdd vss cmos_demux4_load
xcdll2 cmos_l2 vdd vss cmos_demux4_load
xcdll3 cmos_l3 vdd vss cmos_demux4_load
xcdll4 cmos_l4 vdd vss cmos_demux4_load
xcdll5 cmos_l5 vdd vss cmos_demux4_load
xcdll6 cmos_l6 vdd vss cmos_demux4_load
xcdll7 cmos_l7 vdd vss cmos_demux4_load

* CLK312 leaves inverted, so D312 is launched on its falling edge and captured on the rising one
xclk312 clk312i clk312 vdd vss cdm_inv

* WIRES BETWEEN BLOCKS
xwctp ctp vss cparasitic c=30f
xwctn ctn vss cparasitic c=30f
xwlimp limp vss cparasitic c=10f
xwlimn limn vss cparasitic c=10f
xwpsp psp vss cparasitic c=10f
xwpsn psn vss cparasitic c=10f
xwctlp ctlp vss cparasitic c=20f
xwctln ctln vss cparasitic c=20f
xwmsbp msbp vss cparasitic c=15f
xwmsbn msbn vss cparasitic c=15f
xwlsbp lsbp vss cparasitic c=15f
xwlsbn lsbn vss cparasitic c=15f
xwc5p c5p vss cparasitic c=20f
xwc5n c5n vss cparasitic c=20f
xwc2p c2p vss cparasitic c=20f
xwc2n c2n vss cparasitic c=20f
xwc1p c1p vss cparasitic c=30f
xwc1n c1n vss cparasitic c=30f
xwt1p t1p vss cparasitic c=10f
xwt1n t1n vss cparasitic c=10f
xwt2p t2p vss cparasitic c=10f
xwt2n t2n vss cparasitic c=10f
xwt3p t3p vss cparasitic c=10f
xwt3n t3n vss cparasitic c=10f
xws1p s1p vss cparasitic c=15f
xws1n s1n vss cparasitic c=15f
xws2p s2p vss cparasitic c=15f
xws2n s2n vss cparasitic c=15f
xws3p s3p vss cparasitic c=15f
xws3n s3n vss cparasitic c=15f
xwpdp pdp vss cparasitic c=15f
xwpdn pdn vss cparasitic c=15f
.ends klorx_lane
