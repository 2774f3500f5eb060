* slicer: behavioural stand-in for testbenches, never part of the signed-off lane

.subckt slicer inp inn clkp clkn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 outp outn vcc vdd vss vbn
+ lsb=2.5m tdelay=15.6p
Cinp inp vss 10f
Cinn inn vss 10f
Cclkp clkp vss 10f
Cclkn clkn vss 10f

* THRESHOLD FROM THE CODE
Rupper vdd middle 100k
Rlower middle vss 100k
Abits [%vd(thr0 middle) %vd(thr1 middle) %vd(thr2 middle) %vd(thr3 middle)
+ %vd(thr4 middle) %vd(thr5 middle) %vd(thr6 middle) %vd(thr7 middle)]
+ [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7] bh_slc_adc
Alevels [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7]
+ [level0 level1 level2 level3 level4 level5 level6 level7] bh_slc_dac
.model bh_slc_adc adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
.model bh_slc_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=10p t_fall=10p)
Ethr0 thr sum1 level0 vss {lsb}
Ethr1 sum1 sum2 level1 vss {2*lsb}
Ethr2 sum2 sum3 level2 vss {4*lsb}
Ethr3 sum3 sum4 level3 vss {8*lsb}
Ethr4 sum4 sum5 level4 vss {16*lsb}
Ethr5 sum5 sum6 level5 vss {32*lsb}
Ethr6 sum6 sum7 level6 vss {64*lsb}
Ethr7 sum7 vss level7 vss {-128*lsb}

* MASTER, TRANSPARENT WHILE THE CLOCK IS LOW
Bclock clock vss V = tanh(20*v(clkp,clkn))
Bmaster vss master I = 0.5m*(1 - v(clock,vss))*(tanh(100*(v(inp,inn) - v(thr,vss))) - v(master,vss))
Cmaster master vss 1f
Rmaster master vss 1e12

* SLAVE, TRANSPARENT WHILE THE CLOCK IS HIGH
Bslave vss slave I = 0.5m*(1 + v(clock,vss))*(tanh(20*v(master,vss)) - v(slave,vss))
Cslave slave vss 1f
Rslave slave vss 1e12

* EDGE AND DELAY
Gedge vss edge slave vss 0.25m
Redge edge vss 4k
Cedge edge vss 1f
Esend send vss edge vss 1
Tdelay send vss late vss z0=50 td={tdelay} rel=10
Rlate late vss 50

* CML OUTPUT
Vhigh vcc high 0.15
Eop op high late vss 0.15
Eon on high late vss -0.15
Rop op outp 50
Ron on outn 50
.ends slicer
