* cmos_demux4: behavioural stand-in for testbenches, never part of the signed-off lane

* Bits are sampled on the falling edge of ck, and the four latest are loaded on the rising edge
* of ck divided by 4. There is no reset, so the word boundary is set by the divider's start state.
.subckt cmos_demux4 d ck clk312 q0 q1 q2 q3 vdd vss
Cd d vss 5f
Cck ck vss 5f
* clk312 is only a load here, the stand-in keeps its own divider
Cclk312 clk312 vss 5f

* INPUTS AT HALF VDD
Rupper vdd middle 100k
Rlower middle vss 100k
Ainputs [%vd(d middle) %vd(middle ck)] [data fall] bh_cdm_adc
Ainvert fall rise bh_cdm_inverter
.model bh_cdm_adc adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
.model bh_cdm_inverter d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model bh_cdm_flop d_dff(clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* SHIFT REGISTER ON THE FALLING EDGE
Abit0 data fall null null bit0 null bh_cdm_flop
Abit1 bit0 fall null null bit1 null bh_cdm_flop
Abit2 bit1 fall null null bit2 null bh_cdm_flop
Abit3 bit2 fall null null bit3 null bh_cdm_flop

* DIVIDE BY 4
Acount0 next0 rise null null count0 null bh_cdm_flop
Acount1 count0 rise null null count1 null bh_cdm_flop
Anext count1 next0 bh_cdm_inverter

* WORD REGISTER, Q0 EARLIEST
Aword0 bit3 count0 null null word0 null bh_cdm_flop
Aword1 bit2 count0 null null word1 null bh_cdm_flop
Aword2 bit1 count0 null null word2 null bh_cdm_flop
Aword3 bit0 count0 null null word3 null bh_cdm_flop

* OUTPUTS
Aout [word0 word1 word2 word3] [level0 level1 level2 level3] bh_cdm_dac
.model bh_cdm_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=20p t_fall=20p)
Bq0 q0 vss V = v(vdd,vss)*v(level0)
Bq1 q1 vss V = v(vdd,vss)*v(level1)
Bq2 q2 vss V = v(vdd,vss)*v(level2)
Bq3 q3 vss V = v(vdd,vss)*v(level3)
.ends cmos_demux4
