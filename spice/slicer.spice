.subckt slicer inp inn clkp clkn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 outp outn vcc vdd vss vbn
Xpre inp inn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 prep pren vcc vss vbn slc_preamp
Xff prep pren clkp clkn outp outn vcc vss vbn slc_dff
.ends slicer
