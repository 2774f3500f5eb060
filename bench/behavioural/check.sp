klorx behavioural stand-ins: parse and function check
.include corner.spice
.include bias.spice
.include term.spice
.include ctle.spice
.include limiter.spice
.include slicer.spice
.include therm2gray.spice
.include pd.spice
.include cp.spice
.include ps.spice
.include clk_in.spice
.include clktree.spice
.include demux8.spice
.include cml2cmos.spice
.include cmos_demux4.spice
.include cmos_demux4_load.spice

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Xbias iref vbn vcc 0 bias

* DATA FROM 50 OHM A SIDE, 0.8 VPPD OPEN CIRCUIT, 25 PS RAMPS
Vtxp txp 0 pwl(0 0 25p 0.2 0.6n 0.2 0.625n -0.2 0.8n -0.2 0.825n 0.2 1.0n 0.2 1.025n -0.2 1.4n -0.2
+ 1.425n 0.2 1.5n 0.2 1.525n -0.2 2.1n -0.2 2.125n 0.2 2.4n 0.2 2.425n -0.2 2.6n -0.2 2.625n 0.2 3.3n 0.2
+ 3.325n -0.2 3.5n -0.2 3.525n 0.2 3.9n 0.2 3.925n -0.2)
Etxn txn 0 txp 0 -1
Rtxp txp padp_s 50
Rtxn txn padn_s 50
Cblockp padp_s rxp 10n
Cblockn padn_s rxn 10n
Xterm rxp rxn 0 0 0 0 0 vcc vdd 0 term
Xctle rxp rxn ctlep ctlen vcc 0 vbn ctle
Xlimiter ctlep ctlen limp limn vcc 0 vbn limiter

* 10 GHZ REFERENCE, 600 MVPPD INTO THE TERMINATIONS, 20 PS RAMPS
Vckcm ckcm 0 {vcc - 0.5}
Vckp ckp_s ckcm pulse(-0.3 0.3 0 20p 20p 30p 100p)
Vckn ckn_s ckcm pulse(0.3 -0.3 0 20p 20p 30p 100p)
Rckp ckp_s clkpadp 50
Rckn ckn_s clkpadn 50
Xclkin clkpadp clkpadn refp refn vcc 0 vbn clk_in

* PHASE SHIFTER, CONTROL STEPPED AT 4 NS
Vctl ctlcm 0 {vcc - 1.1}
Vstep ctlp ctlcm pwl(0 0 4.0n 0 4.05n 0.125)
Estep ctln ctlcm ctlp ctlcm -1
Vkickp kickp 0 {vcc - 0.3}
Vkickn kickn 0 {vcc}
Xps refp refn psp psn ctlp ctln kickp kickn vcc 0 vbn ps

* CLOCK TREE, RESET RELEASED AT 1 NS
Vrst rst_n 0 pwl(0 0 1.0n 0 1.05n {vdd})
Xclktree psp psn rst_n s1p s1n s2p s2n s3p s3n pdp pdn c5p c5n c2p c2n c1p c1n vcc vdd 0 vbn clktree

* SLICER AT CODE +40 (100 MV), INPUT 90 MV WITH A 110 MV SYMBOL EVERY 800 PS
Vthrhi thrhi 0 {vdd}
Vslcm slcm 0 {vcc - 0.4}
Vslp slp slcm pulse(0.045 0.055 0.785n 20p 20p 80p 800p)
Esln sln slcm slp slcm -1
Xslicer slp sln s1p s1n 0 0 0 thrhi 0 thrhi 0 0 t2p t2n vcc vdd 0 vbn slicer

* THERMOMETER TO GRAY, T1 AND T3 FROM CML SOURCES
Vt1p t1p 0 pulse({vcc - 0.3} {vcc} 0.2n 20p 20p 180p 400p)
Vt1n t1n 0 pulse({vcc} {vcc - 0.3} 0.2n 20p 20p 180p 400p)
Vt3p t3p 0 pulse({vcc - 0.3} {vcc} 0.2n 20p 20p 380p 800p)
Vt3n t3n 0 pulse({vcc} {vcc - 0.3} 0.2n 20p 20p 380p 800p)
Xt2g t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn vcc 0 vbn therm2gray

* DEMUX FROM THE MSB
Xdemux msbp msbn c5p c5n c2p c2n c1p c1n q0p q0n q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n q6p q6n
+ q7p q7n vcc 0 vbn demux8

* DETECTOR ON THE LIMITED DATA
Xpd limp limn pdp pdn u1p u1n u2p u2n u3p u3n u4p u4n vcc 0 vbn pd

* PUMP FROM CML SOURCES: U2 0.5-1.0 NS, U1 1.0-1.4 NS, U3 1.4-1.6 NS, U4 1.6-1.8 NS, HOLD FROM 1.8 NS,
* RESET AT 4 NS
Vu1p pu1p 0 pwl(0 {vcc - 0.3} 1.0n {vcc - 0.3} 1.01n {vcc} 1.4n {vcc} 1.41n {vcc - 0.3})
Vu2p pu2p 0 pwl(0 {vcc - 0.3} 0.5n {vcc - 0.3} 0.51n {vcc} 1.0n {vcc} 1.01n {vcc - 0.3}
+ 2.0n {vcc - 0.3} 2.01n {vcc} 2.5n {vcc} 2.51n {vcc - 0.3})
Vu3p pu3p 0 pwl(0 {vcc - 0.3} 1.4n {vcc - 0.3} 1.41n {vcc} 1.6n {vcc} 1.61n {vcc - 0.3})
Vu4p pu4p 0 pwl(0 {vcc - 0.3} 1.6n {vcc - 0.3} 1.61n {vcc} 1.8n {vcc} 1.81n {vcc - 0.3})
Vucm pucm 0 {vcc - 0.15}
Eu1n pu1n pucm pu1p pucm -1
Eu2n pu2n pucm pu2p pucm -1
Eu3n pu3n pucm pu3p pucm -1
Eu4n pu4n pucm pu4p pucm -1
Vhold hold 0 pwl(0 0 1.8n 0 1.81n {vdd} 4.0n {vdd} 4.01n 0)
Vrstcp rst 0 pwl(0 0 4.0n 0 4.01n {vdd} 4.5n {vdd} 4.51n 0)
Xcp pu1p pu1n pu2p pu2n pu3p pu3n pu4p pu4n rst hold 0 0 0 0 0 cpctlp cpctln vcc vdd 0 vbn cp

* CMOS SIDE
Xc2c c1p c1n c1cmos vcc vdd 0 vbn cml2cmos
Xload c1cmos vdd 0 cmos_demux4_load
Vck ck 0 pulse(0 {vdd} 0 20p 20p 180p 400p)
Vbits d 0 pulse(0 {vdd} 0.1n 20p 20p 380p 1.6n)
Xcdm d ck 0 cq0 cq1 cq2 cq3 vdd 0 cmos_demux4

* PROBES
Epad probe_pad 0 rxp rxn 1
Ectle probe_ctle 0 ctlep ctlen 1
Elim probe_lim 0 limp limn 1
Eclkpad probe_clkpad 0 clkpadp clkpadn 1
Eref probe_ref 0 refp refn 1
Eshift probe_shift 0 psp psn 1
Es1 probe_s1 0 s1p s1n 1
Ec5 probe_c5 0 c5p c5n 1
Ec2 probe_c2 0 c2p c2n 1
Ec1 probe_c1 0 c1p c1n 1
Et2 probe_t2 0 t2p t2n 1
Emsb probe_msb 0 msbp msbn 1
Elsb probe_lsb 0 lsbp lsbn 1
Eu1 probe_u1 0 u1p u1n 1
Eu2 probe_u2 0 u2p u2n 1
Eu3 probe_u3 0 u3p u3n 1
Eu4 probe_u4 0 u4p u4n 1
Eint probe_int 0 xcp.intp xcp.intn 1
Ectl probe_ctl 0 cpctlp cpctln 1
Bones probe_ones 0 V = 0.5*(8 + (v(q0p,q0n) + v(q1p,q1n) + v(q2p,q2n) + v(q3p,q3n) + v(q4p,q4n) + v(q5p,q5n)
+ + v(q6p,q6n) + v(q7p,q7n))/0.3)
Bslot probe_slot 0 V = 0.5*((v(q1p,q1n) + 2*v(q2p,q2n) + 3*v(q3p,q3n) + 4*v(q4p,q4n) + 5*v(q5p,q5n)
+ + 6*v(q6p,q6n) + 7*v(q7p,q7n))/0.3 + 28)
Bcones probe_cones 0 V = (v(cq0) + v(cq1) + v(cq2) + v(cq3))/{vdd}
Bcslot probe_cslot 0 V = (v(cq1) + 2*v(cq2) + 3*v(cq3))/{vdd}

.tran 0.5p 5n

* FRONT END
.meas tran vbn_v find v(vbn) at=4n
.meas tran iref_v find v(iref) at=4n
.meas tran pad_cm find par('0.5*(v(rxp) + v(rxn)) - v(vcc)') at=0.5n
.meas tran pad_pp pp v(probe_pad) from=1.6n to=2.6n
.meas tran ctle_settled find v(probe_ctle) at=3.25n
.meas tran pad_settled find v(probe_pad) at=3.25n
.meas tran ctle_dc_gain param='ctle_settled/pad_settled'
.meas tran ctle_cm find par('0.5*(v(ctlep) + v(ctlen)) - v(vcc)') at=2n
.meas tran lim_in when v(ctlep)=v(ctlen) rise=1 td=2.0n
.meas tran lim_out when v(probe_lim)=0 rise=1 td=2.0n
.meas tran lim_delay param='lim_out - lim_in'
.meas tran lim_high max v(limp) from=2n to=4n
.meas tran lim_low min v(limp) from=2n to=4n

* CLOCK PATH
.meas tran clk_pad when v(probe_clkpad)=0 rise=1 td=2.0n
.meas tran clk_ref when v(probe_ref)=0 rise=1 td=2.0n
.meas tran clk_in_delay param='clk_ref - clk_pad'
.meas tran ps_out0 when v(probe_shift)=0 rise=1 td=2.275n
.meas tran ps_delay0 param='ps_out0 - clk_ref'
.meas tran ps_in1 when v(probe_ref)=0 rise=1 td=4.3n
.meas tran ps_out1 when v(probe_shift)=0 rise=1 td=4.6n
.meas tran ps_delay1 param='ps_out1 - ps_in1'
.meas tran ps_gain param='(ps_delay1 - ps_delay0)/0.25'
.meas tran tree_in when v(probe_shift)=0 rise=1 td=3.0n
.meas tran tree_s1 when v(probe_s1)=0 rise=1 td=3.0n
.meas tran tree_delay param='tree_s1 - tree_in'
.meas tran c5_rise when v(probe_c5)=0 rise=1 td=3.0n
.meas tran c2_rise when v(probe_c2)=0 rise=1 td=3.0n
.meas tran c1_rise when v(probe_c1)=0 rise=1 td=3.0n
.meas tran c1_this when v(probe_c1)=0 rise=1 td=2.0n
.meas tran c1_next when v(probe_c1)=0 rise=2 td=2.0n
.meas tran c5_after_s1 param='c5_rise - tree_s1 - 100p*floor((c5_rise - tree_s1)/100p)'
.meas tran c2_after_s1 param='c2_rise - tree_s1 - 100p*floor((c2_rise - tree_s1)/100p)'
.meas tran c1_after_s1 param='c1_rise - tree_s1 - 100p*floor((c1_rise - tree_s1)/100p)'
.meas tran c1_period param='c1_next - c1_this'
.meas tran c1_first when v(probe_c1)=0 rise=1
.meas tran c1cmos_high max v(c1cmos) from=2n to=4n
.meas tran c1cmos_low min v(c1cmos) from=2n to=4n

* SLICER, GRAY AND DEMUX
.meas tran slicer_clk when v(probe_s1)=0 rise=1 td=3.2n
.meas tran slicer_out when v(probe_t2)=0 rise=1 td=3.05n
.meas tran slicer_delay param='slicer_out - slicer_clk'
.meas tran slicer_fall when v(probe_t2)=0 fall=1 td=3.05n
.meas tran slicer_width param='slicer_fall - slicer_out'
.meas tran msb_out when v(probe_msb)=0 rise=1 td=3.05n
.meas tran msb_delay param='msb_out - slicer_out'
.meas tran lsb_a find v(probe_lsb) at=0.35n
.meas tran lsb_b find v(probe_lsb) at=0.75n
.meas tran lsb_c find v(probe_lsb) at=1.15n
.meas tran lsb_d find v(probe_lsb) at=1.55n
.meas tran demux_ones_a find v(probe_ones) at=3.0n
.meas tran demux_ones_b find v(probe_ones) at=3.9n
.meas tran demux_slot_a find v(probe_slot) at=3.0n
.meas tran demux_slot_b find v(probe_slot) at=3.9n

* DETECTOR AND PUMP
.meas tran u2_rise when v(probe_u2)=0 rise=1 td=2.0n
.meas tran u2_fall when v(probe_u2)=0 fall=1 td=2.0n
.meas tran u2_width param='u2_fall - u2_rise'
.meas tran u3_rise when v(probe_u3)=0 rise=1 td=2.0n
.meas tran u3_fall when v(probe_u3)=0 fall=1 td=2.0n
.meas tran u3_width param='u3_fall - u3_rise'
.meas tran u4_rise when v(probe_u4)=0 rise=1 td=2.0n
.meas tran u4_fall when v(probe_u4)=0 fall=1 td=2.0n
.meas tran u4_width param='u4_fall - u4_rise'
.meas tran u1_rise when v(probe_u1)=0 rise=1 td=2.0n
.meas tran u1_fall when v(probe_u1)=0 fall=1 td=2.0n
.meas tran u1_width param='u1_fall - u1_rise'
.meas tran int_a find v(probe_int) at=0.5n
.meas tran int_b find v(probe_int) at=1.0n
.meas tran int_c find v(probe_int) at=1.4n
.meas tran int_d find v(probe_int) at=1.6n
.meas tran int_g find v(probe_int) at=1.8n
.meas tran int_e find v(probe_int) at=3.9n
.meas tran int_f find v(probe_int) at=4.6n
.meas tran pump_u2 param='(int_b - int_a)/0.5n'
.meas tran pump_u1 param='(int_c - int_b)/0.4n'
.meas tran pump_u3 param='(int_d - int_c)/0.2n'
.meas tran pump_u4 param='(int_g - int_d)/0.2n'
.meas tran probe_ctl find v(probe_ctl) at=3.9n
.meas tran ctl_cm find par('0.5*(v(cpctlp) + v(cpctln)) - v(vcc)') at=3.9n

* CMOS 1:4
.meas tran cdm_ones_a find v(probe_cones) at=3.0n
.meas tran cdm_ones_b find v(probe_cones) at=4.6n
.meas tran cdm_slot_a find v(probe_cslot) at=3.0n
.meas tran cdm_slot_b find v(probe_cslot) at=4.6n

.end
