v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -80 -100 0 0 {name=p_ckp lab=ckp}
C {ipin.sym} 140 -100 0 0 {name=p_ckn lab=ckn}
C {ipin.sym} 360 -100 0 0 {name=p_rst lab=rst}
C {opin.sym} 2060 -280 0 0 {name=p_qp lab=qp}
C {opin.sym} 2060 -300 0 0 {name=p_qn lab=qn}
C {iopin.sym} -140 -420 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} -140 320 0 0 {name=p_vss lab=vss}
C {iopin.sym} -140 200 0 0 {name=p_vbn lab=vbn}
N -140 -420 2000 -420 {}
N -140 320 2000 320 {}
T {CLOCK AND RESET FOLLOWERS} -120 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 20 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 20 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 20 110 0 0 {name=R2 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -80 -100 -20 -100 {}
N 20 -130 20 -420 {}
N 20 -70 20 -40 {}
N 20 -40 20 -10 {}
C {lab_pin.sym} -20 20 0 0 {name=l3 lab=vbn}
N 20 50 20 80 {}
N 20 140 20 320 {}
C {lab_wire.sym} 20 -40 0 0 {name=l4 lab=cklp}
C {lab_wire.sym} 20 50 0 0 {name=l5 lab=cklp_e}
C {sg13g2_pr/cap_cpara.sym} 80 -10 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 80 20 0 1 {name=l6 lab=vss}
N 20 -40 80 -40 {}
C {sg13g2_pr/npn13G2.sym} 220 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 -100 0 1 {name=l7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 20 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 20 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 240 110 0 0 {name=R4 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 -100 200 -100 {}
N 240 -130 240 -420 {}
N 240 -70 240 -40 {}
N 240 -40 240 -10 {}
C {lab_pin.sym} 200 20 0 0 {name=l9 lab=vbn}
N 240 50 240 80 {}
N 240 140 240 320 {}
C {lab_wire.sym} 240 -40 0 0 {name=l10 lab=ckln}
C {lab_wire.sym} 240 50 0 0 {name=l11 lab=ckln_e}
C {sg13g2_pr/cap_cpara.sym} 300 -10 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 20 0 1 {name=l12 lab=vss}
N 240 -40 300 -40 {}
C {sg13g2_pr/npn13G2.sym} 440 -100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 460 -100 0 1 {name=l13 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 20 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 20 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 460 110 0 0 {name=R5 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 -100 420 -100 {}
N 460 -130 460 -420 {}
N 460 -70 460 -40 {}
N 460 -40 460 -10 {}
C {lab_pin.sym} 420 20 0 0 {name=l15 lab=vbn}
N 460 50 460 80 {}
N 460 140 460 320 {}
C {lab_wire.sym} 460 -40 0 0 {name=l16 lab=rstl}
C {lab_wire.sym} 460 50 0 0 {name=l17 lab=rstl_e}
T {no level shift, so the clock pair} -120 180 0 0 0.2 0.2 {}
T {sits one Vbe below the latch outputs} -120 200 0 0 0.2 0.2 {}
T {and the tails keep 0.3 V of Vce at slow_cold} -120 220 0 0 0.2 0.2 {}
T {Nx=8 lifts rstl about VT ln 8 above} 380 180 0 0 0.2 0.2 {}
T {a unit follower, so the reset outweighs} 380 200 0 0 0.2 0.2 {}
T {the clock's high level at slow_cold;} 380 220 0 0 0.2 0.2 {}
T {a full unit of current keeps the release sharp} 380 240 0 0 0.2 0.2 {}
T {MASTER LATCH} 780 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 920 -320 0 0 {name=R8 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1020 -320 0 0 {name=R7 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 920 -420 920 -350 {}
N 1020 -420 1020 -350 {}
T {300 ohm} 1050 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -200 0 1 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 -200 0 1 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -200 0 0 {name=l19 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1160 -200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 -200 0 1 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 -200 0 0 {name=l21 lab=vss}
N 920 -290 920 -260 {}
N 920 -260 920 -230 {}
N 920 -260 1180 -260 {}
N 1180 -260 1180 -230 {}
N 1180 -260 1340 -260 {}
N 1340 -260 1340 -200 {}
N 1340 -200 1320 -200 {}
N 1020 -290 1020 -280 {}
N 1020 -280 1020 -230 {}
N 1020 -280 1080 -280 {}
N 1080 -280 1140 -280 {}
N 1140 -280 1280 -280 {}
N 1280 -280 1280 -230 {}
N 1140 -280 1140 -200 {}
C {lab_wire.sym} 920 -260 0 0 {name=l22 lab=mn}
C {lab_wire.sym} 1020 -280 0 0 {name=l23 lab=mp}
C {lab_pin.sym} 880 -200 0 0 {name=l24 lab=qn}
C {lab_pin.sym} 1060 -200 0 1 {name=l25 lab=qp}
C {sg13g2_pr/npn13G2.sym} 950 -80 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 970 -80 0 1 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1250 -80 0 1 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1230 -80 0 0 {name=l27 lab=vss}
N 920 -170 920 -150 {}
N 920 -150 970 -150 {}
N 970 -150 1000 -150 {}
N 1000 -150 1020 -150 {}
N 1020 -150 1020 -170 {}
N 970 -150 970 -110 {}
N 1180 -170 1180 -150 {}
N 1180 -150 1200 -150 {}
N 1200 -150 1230 -150 {}
N 1230 -150 1280 -150 {}
N 1280 -150 1280 -170 {}
N 1230 -150 1230 -110 {}
C {lab_pin.sym} 930 -80 0 0 {name=l28 lab=ckln}
C {lab_pin.sym} 1270 -80 0 1 {name=l29 lab=cklp}
C {sg13g2_pr/npn13G2.sym} 1080 40 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1100 40 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 130 0 0 {name=R6 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 970 -50 970 -30 {}
N 970 -30 1100 -30 {}
N 1100 -30 1230 -30 {}
N 1230 -30 1230 -50 {}
N 1100 -30 1100 10 {}
C {lab_pin.sym} 1060 40 0 0 {name=l31 lab=vbn}
N 1100 70 1100 100 {}
N 1100 160 1100 320 {}
C {lab_wire.sym} 1100 -30 0 0 {name=l32 lab=mc}
C {lab_wire.sym} 1100 70 0 0 {name=l33 lab=mc_e}
C {lab_wire.sym} 970 -150 0 0 {name=l34 lab=mt}
C {lab_wire.sym} 1230 -150 0 0 {name=l35 lab=mh}
T {1 mA latch} 1130 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 -230 0 0 {name=CP4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 860 -200 0 1 {name=l36 lab=vss}
N 860 -260 920 -260 {}
C {sg13g2_pr/cap_cpara.sym} 1080 -250 0 0 {name=CP3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1080 -220 0 1 {name=l37 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -120 0 0 {name=CP5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -120 0 0 {name=CP6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -90 0 1 {name=l39 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -80 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -80 0 1 {name=l40 lab=vss}
N 820 -110 820 -260 {}
N 820 -260 860 -260 {}
N 820 -50 820 -30 {}
N 820 -30 970 -30 {}
C {lab_pin.sym} 780 -80 0 0 {name=l41 lab=rstl}
T {reset takes the tail} 600 20 0 0 0.2 0.2 {}
T {while rstl is above the clock} 600 40 0 0 0.2 0.2 {}
T {SLAVE LATCH} 1380 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1520 -320 0 0 {name=R11 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 -320 0 0 {name=R10 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1520 -420 1520 -350 {}
N 1620 -420 1620 -350 {}
T {300 ohm} 1650 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -200 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -200 0 1 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1640 -200 0 1 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -200 0 0 {name=l43 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 -200 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 -200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 -200 0 1 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1880 -200 0 0 {name=l45 lab=vss}
N 1520 -290 1520 -260 {}
N 1520 -260 1520 -230 {}
N 1520 -260 1780 -260 {}
N 1780 -260 1780 -230 {}
N 1780 -260 1940 -260 {}
N 1940 -260 1940 -200 {}
N 1940 -200 1920 -200 {}
N 1620 -290 1620 -280 {}
N 1620 -280 1620 -230 {}
N 1620 -280 1680 -280 {}
N 1680 -280 1740 -280 {}
N 1740 -280 1880 -280 {}
N 1880 -280 1880 -230 {}
N 1740 -280 1740 -200 {}
C {lab_wire.sym} 1520 -260 0 0 {name=l46 lab=qn}
C {lab_wire.sym} 1620 -280 0 0 {name=l47 lab=qp}
C {lab_pin.sym} 1480 -200 0 0 {name=l48 lab=mp}
C {lab_pin.sym} 1660 -200 0 1 {name=l49 lab=mn}
C {sg13g2_pr/npn13G2.sym} 1550 -80 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1570 -80 0 1 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1850 -80 0 1 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1830 -80 0 0 {name=l51 lab=vss}
N 1520 -170 1520 -150 {}
N 1520 -150 1570 -150 {}
N 1570 -150 1600 -150 {}
N 1600 -150 1620 -150 {}
N 1620 -150 1620 -170 {}
N 1570 -150 1570 -110 {}
N 1780 -170 1780 -150 {}
N 1780 -150 1800 -150 {}
N 1800 -150 1830 -150 {}
N 1830 -150 1880 -150 {}
N 1880 -150 1880 -170 {}
N 1830 -150 1830 -110 {}
C {lab_pin.sym} 1530 -80 0 0 {name=l52 lab=cklp}
C {lab_pin.sym} 1870 -80 0 1 {name=l53 lab=ckln}
C {sg13g2_pr/npn13G2.sym} 1680 40 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1700 40 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 130 0 0 {name=R9 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1570 -50 1570 -30 {}
N 1570 -30 1700 -30 {}
N 1700 -30 1830 -30 {}
N 1830 -30 1830 -50 {}
N 1700 -30 1700 10 {}
C {lab_pin.sym} 1660 40 0 0 {name=l55 lab=vbn}
N 1700 70 1700 100 {}
N 1700 160 1700 320 {}
C {lab_wire.sym} 1700 -30 0 0 {name=l56 lab=sc}
C {lab_wire.sym} 1700 70 0 0 {name=l57 lab=sc_e}
C {lab_wire.sym} 1570 -150 0 0 {name=l58 lab=st}
C {lab_wire.sym} 1830 -150 0 0 {name=l59 lab=sh}
T {1 mA latch} 1730 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 -230 0 0 {name=CP8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1460 -200 0 1 {name=l60 lab=vss}
N 1460 -260 1520 -260 {}
C {sg13g2_pr/cap_cpara.sym} 1680 -250 0 0 {name=CP7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1680 -220 0 1 {name=l61 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -120 0 0 {name=CP9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -90 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -120 0 0 {name=CP10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -90 0 1 {name=l63 lab=vss}
N 1880 -280 2060 -280 {}
N 1940 -260 2000 -260 {}
N 2000 -260 2000 -300 {}
N 2000 -300 2060 -300 {}
T {output and feedback wire} 1960 -350 0 0 0.2 0.2 {}
