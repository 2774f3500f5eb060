* clktree: behavioural stand-in for testbenches, never part of the signed-off lane

.subckt clktree ckp ckn rst_n s1p s1n s2p s2n s3p s3n pdp pdn c5p c5n c2p c2n c1p c1n vcc vdd vss vbn
+ tfull=17.2p
Cckp ckp vss 10f
Cckn ckn vss 10f

* FULL RATE
Bclock vss clock I = 0.25m*(tanh(20*v(ckp,ckn)) - v(clock,vss))   ; 4 ps edge
Cclock clock vss 1f
Rclock clock vss 1e12
Esend send vss clock vss 1
Tfull send vss full vss z0=50 td={tfull} rel=10
Rfull full vss 50
Vhigh vcc high 0.15
Es1p s1p high full vss 0.15
Es1n s1n high full vss -0.15
Es2p s2p high full vss 0.15
Es2n s2n high full vss -0.15
Es3p s3p high full vss 0.15
Es3n s3n high full vss -0.15
Epdp pdp high full vss 0.15
Epdn pdn high full vss -0.15

* RESET RETIMED ON THE FALLING EDGE
Rupper vdd middle 100k
Rlower middle vss 100k
Ainputs [%vd(full vss) %vd(vss full) %vd(rst_n middle)] [rise fall request] bh_clk_adc
Aretime request fall null null run reset bh_clk_flop
.model bh_clk_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model bh_clk_flop d_dff(clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* DIVIDERS
* The first stage is clocked at the crossing of the full-rate clock and the others by the digital
* output of the stage before, which leads its own crossing by half the 10 ps ramp.
Adivide5 back5 rise null reset half back5 bh_clk_first
Adivide2 back2 half null reset quarter back2 bh_clk_next
Adivide1 back1 quarter null reset eighth back1 bh_clk_next
.model bh_clk_first d_dff(clk_delay=13p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model bh_clk_next d_dff(clk_delay=19p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* DIVIDED OUTPUTS
Aout [half quarter eighth] [level5 level2 level1] bh_clk_dac
.model bh_clk_dac dac_bridge(out_low=-1 out_high=1 out_undef=0 input_load=1f t_rise=10p t_fall=10p)
Ec5p c5p high level5 vss 0.15
Ec5n c5n high level5 vss -0.15
Ec2p c2p high level2 vss 0.15
Ec2n c2n high level2 vss -0.15
Ec1p c1p high level1 vss 0.15
Ec1n c1n high level1 vss -0.15
.ends clktree
