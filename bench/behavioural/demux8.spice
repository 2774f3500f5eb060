* demux8: behavioural stand-in for testbenches, never part of the signed-off lane

* Symbols are sampled on both edges of c5 delayed by tsample, into one shift register for each
* edge, and all eight are loaded on the rising edge of c1 delayed by tload. The defaults put the
* sample mid-bit for data 35 ps after a 10 GHz rising edge and c5, c1 20 and 60 ps after it.
* c2 is not used. The bridges see a crossing at the first time point after it, so the sampling
* instant can be late by one time step.
.subckt demux8 dp dn c5p c5n c2p c2n c1p c1n q0p q0n q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n q6p q6n q7p q7n vcc vss vbn
+ tsample=65p tload=75p
Cdp dp vss 10f
Cdn dn vss 10f
Cc5p c5p vss 10f
Cc5n c5n vss 10f
Cc2p c2p vss 10f
Cc2n c2n vss 10f
Cc1p c1p vss 10f
Cc1n c1n vss 10f

* INPUTS
Adata [%vd(dp dn)] [data] bh_dmx_adc
Aclock [%vd(c5p c5n) %vd(c5n c5p)] [rise5 fall5] bh_dmx_clock
Aload [%vd(c1p c1n)] [rise1] bh_dmx_load
.model bh_dmx_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model bh_dmx_clock adc_bridge(in_low=-0.01 in_high=0.01 rise_delay={tsample} fall_delay={tsample})
.model bh_dmx_load adc_bridge(in_low=-0.01 in_high=0.01 rise_delay={tload} fall_delay={tload})
.model bh_dmx_flop d_dff(clk_delay=3p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* SHIFT REGISTERS
Aeven0 data rise5 null null even0 null bh_dmx_flop
Aeven1 even0 rise5 null null even1 null bh_dmx_flop
Aeven2 even1 rise5 null null even2 null bh_dmx_flop
Aeven3 even2 rise5 null null even3 null bh_dmx_flop

Aodd0 data fall5 null null odd0 null bh_dmx_flop
Aodd1 odd0 fall5 null null odd1 null bh_dmx_flop
Aodd2 odd1 fall5 null null odd2 null bh_dmx_flop
Aodd3 odd2 fall5 null null odd3 null bh_dmx_flop

* WORD REGISTER, SLOT 0 EARLIEST
Aword0 odd3 rise1 null null word0 null bh_dmx_flop
Aword1 even3 rise1 null null word1 null bh_dmx_flop
Aword2 odd2 rise1 null null word2 null bh_dmx_flop
Aword3 even2 rise1 null null word3 null bh_dmx_flop
Aword4 odd1 rise1 null null word4 null bh_dmx_flop
Aword5 even1 rise1 null null word5 null bh_dmx_flop
Aword6 odd0 rise1 null null word6 null bh_dmx_flop
Aword7 even0 rise1 null null word7 null bh_dmx_flop

* CML OUTPUTS
Aout [word0 word1 word2 word3 word4 word5 word6 word7] [level0 level1 level2 level3 level4 level5 level6 level7] bh_dmx_dac
.model bh_dmx_dac dac_bridge(out_low=-1 out_high=1 out_undef=0 input_load=1f t_rise=8p t_fall=8p)
Vhigh vcc high 0.15
Eq0p q0p high level0 vss 0.15
Eq0n q0n high level0 vss -0.15
Eq1p q1p high level1 vss 0.15
Eq1n q1n high level1 vss -0.15
Eq2p q2p high level2 vss 0.15
Eq2n q2n high level2 vss -0.15
Eq3p q3p high level3 vss 0.15
Eq3n q3n high level3 vss -0.15
Eq4p q4p high level4 vss 0.15
Eq4n q4n high level4 vss -0.15
Eq5p q5p high level5 vss 0.15
Eq5n q5n high level5 vss -0.15
Eq6p q6p high level6 vss 0.15
Eq6n q6n high level6 vss -0.15
Eq7p q7p high level7 vss 0.15
Eq7n q7n high level7 vss -0.15
.ends demux8
