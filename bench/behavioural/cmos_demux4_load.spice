* cmos_demux4_load: behavioural stand-in for testbenches, never part of the signed-off lane

.subckt cmos_demux4_load d vdd vss
Cd d vss 5f
.ends cmos_demux4_load
