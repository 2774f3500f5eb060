.subckt therm2gray t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn vcc vss vbn
Xlsb t1p t1n t3p t3n lsbp lsbn vcc vss vbn t2g_xor
Xmsb t2p t2n msbp msbn vcc vss vbn t2g_buf
.ends therm2gray
