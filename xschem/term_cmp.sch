v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -600 -660 -600 -630 {}
N -600 -570 -600 -550 {}
N -600 -490 -600 -470 {}
N -600 -410 -600 -390 {}
N -600 -330 -600 -320 {}
N -600 -320 -540 -320 {}
N -600 -320 -600 -310 {}
N -600 -250 -600 -230 {}
N -600 -170 -600 -160 {}
N -600 -160 -540 -160 {}
N -600 -160 -600 -150 {}
N -600 -90 -600 -70 {}
N -600 -10 -600 10 {}
N -600 70 -600 90 {}
N -600 150 -600 170 {}
N -600 230 -600 250 {}
N -600 310 -600 330 {}
N -600 390 -600 410 {}
N -600 470 -600 490 {}
N -600 550 -600 570 {}
N -600 630 -600 650 {}
N -600 710 -600 730 {}
N -600 790 -600 810 {}
N -600 870 -600 890 {}
N -600 950 -600 970 {}
N -600 1030 -600 1050 {}
N -600 1110 -600 1130 {}
N -600 1190 -600 1210 {}
N -600 1270 -600 1290 {}
N -600 1290 -480 1290 {}
N -600 1290 -600 1320 {}
N -480 1290 -480 1320 {}
N -480 1380 -480 1400 {}
N -480 1460 -480 1480 {}
N -20 0 -50 0 {}
N 180 0 150 0 {}
N 380 0 350 0 {}
N 580 0 550 0 {}
N 20 -30 20 -120 {}
N 620 -30 620 -120 {}
N 20 -120 620 -120 {}
N 220 -30 220 -80 {}
N 420 -30 420 -80 {}
N 220 -80 320 -80 {}
N 320 -80 420 -80 {}
N 20 -170 20 -120 {}
N 320 -170 320 -80 {}
N 20 30 20 60 {}
N 20 60 120 60 {}
N 120 60 220 60 {}
N 220 60 220 30 {}
N 120 60 120 90 {}
N 120 150 120 180 {}
N 420 30 420 60 {}
N 420 60 520 60 {}
N 520 60 620 60 {}
N 620 60 620 30 {}
N 520 60 520 90 {}
N 520 150 520 180 {}
N 620 -120 760 -120 {}
N 760 -120 900 -120 {}
N 900 -120 900 0 {}
N 900 0 980 0 {}
N 420 -80 420 -280 {}
N 420 -280 700 -280 {}
N 700 -280 1140 -280 {}
N 1140 -280 1140 0 {}
N 1140 0 1180 0 {}
N 1020 30 1020 60 {}
N 1020 60 1120 60 {}
N 1120 60 1220 60 {}
N 1220 60 1220 30 {}
N 1120 60 1120 90 {}
N 1120 150 1120 180 {}
N 1020 -120 1020 -100 {}
N 1020 -100 1020 -30 {}
N 980 -150 960 -150 {}
N 960 -150 960 -100 {}
N 960 -100 1020 -100 {}
N 1220 -120 1220 -100 {}
N 1220 -100 1220 -30 {}
N 1260 -150 1280 -150 {}
N 1280 -150 1280 -100 {}
N 1280 -100 1220 -100 {}
N 760 -120 760 -90 {}
N 700 -280 700 -250 {}
N 1280 -150 1380 -150 {}
N 960 -150 960 -240 {}
N 960 -240 1560 -240 {}
N 1560 -240 1560 -150 {}
N 1560 -150 1580 -150 {}
N 1620 -120 1620 -60 {}
N 1620 -60 1620 -30 {}
N 1580 0 1560 0 {}
N 1560 0 1560 -60 {}
N 1560 -60 1620 -60 {}
N 1460 0 1560 0 {}
N 1420 -120 1420 -80 {}
N 1420 -80 1420 -30 {}
N 1420 -80 1700 -80 {}
N 1700 -80 1700 0 {}
N 1700 0 1780 0 {}
N 1820 -120 1820 -80 {}
N 1820 -80 1820 -30 {}
N 1980 -150 1940 -150 {}
N 1940 -150 1940 -80 {}
N 1940 -80 1940 0 {}
N 1940 0 1980 0 {}
N 1820 -80 1940 -80 {}
N 2020 -120 2020 -80 {}
N 2020 -80 2020 -30 {}
N 2020 -80 2100 -80 {}
N 2100 -80 2160 -80 {}
N 2100 -80 2100 -50 {}
C {ipin.sym} -1100 -900 0 0 {name=p1 lab=rtop}
C {ipin.sym} -1100 -860 0 0 {name=p2 lab=rbot}
C {opin.sym} -1100 -820 0 0 {name=p3 lab=term_cmp}
C {iopin.sym} -1100 -780 0 0 {name=p4 lab=vcc}
C {iopin.sym} -1100 -740 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1100 -700 0 0 {name=p6 lab=vss}
C {ipin.sym} -1100 -660 0 0 {name=p7 lab=vbn}
T {REFERENCE DIVIDER} -700 -760 0 0 0.3 0.3 {}
T {28 equal units of about 2 kohm: 4 above refhi, 2 between the taps, 18 below reflo,} -560 -720 0 0 0.2 0.2 {}
T {and one unit beside three at the foot (0.75 unit). refhi - reflo is 2 vcc / 24.75, 202 mV} -560 -700 0 0 0.2 0.2 {}
T {at 2.5 V, near half a trim step above 200 mV because the logic keeps the first code below target.} -560 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 -660 0 0 {name=l1 lab=vcc}
C {sg13g2_pr/rppd.sym} -600 -600 0 0 {name=R1[3] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -520 0 0 {name=R1[2] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -440 0 0 {name=R1[1] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -360 0 0 {name=R1[0] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -280 0 0 {name=R2[1] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 -320 0 1 {name=l2 lab=refhi}
C {sg13g2_pr/rppd.sym} -600 -200 0 0 {name=R2[0] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 -160 0 1 {name=l3 lab=reflo}
C {sg13g2_pr/rppd.sym} -600 -120 0 0 {name=R3[17] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -40 0 0 {name=R3[16] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 40 0 0 {name=R3[15] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 120 0 0 {name=R3[14] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 200 0 0 {name=R3[13] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 280 0 0 {name=R3[12] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 360 0 0 {name=R3[11] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 440 0 0 {name=R3[10] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 520 0 0 {name=R3[9] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 600 0 0 {name=R3[8] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 680 0 0 {name=R3[7] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 760 0 0 {name=R3[6] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 840 0 0 {name=R3[5] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 920 0 0 {name=R3[4] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 1000 0 0 {name=R3[3] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 1080 0 0 {name=R3[2] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 1160 0 0 {name=R3[1] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 1240 0 0 {name=R3[0] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 1350 0 0 {name=R4 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 1380 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} -480 1350 0 0 {name=R5[2] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -480 1430 0 0 {name=R5[1] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -480 1510 0 0 {name=R5[0] w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 1540 0 0 {name=l5 lab=vss}
T {INPUT STAGE} -60 -420 0 0 0.3 0.3 {}
T {Pairs cross-wired so that x - y follows (rtop - rbot) - (refhi - reflo). Each pair sees only} -60 -380 0 0 0.2 0.2 {}
T {the difference of two nodes near 0.8 vcc, and the trip does not depend on the pairs' gain.} -60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=10u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=10u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=10u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=10u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {400 um2 each, about 0.35 mV sigma of Vt against a 1.8 mV trim step} -60 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -50 0 0 0 {name=l6 lab=rtop}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 150 0 0 0 {name=l8 lab=refhi}
C {lab_pin.sym} 220 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 350 0 0 0 {name=l10 lab=rbot}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 550 0 0 0 {name=l12 lab=reflo}
C {lab_pin.sym} 620 0 0 1 {name=l13 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=R6 w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=R7 w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -230 0 0 {name=l14 lab=vcc}
C {lab_pin.sym} 320 -230 0 0 {name=l15 lab=vcc}
T {R6 and R7: 12.6 kohm, 0.63 V at 50 uA keeps x and y high enough for the next pair} -60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 120 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 120 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 120 120 0 1 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 120 210 0 0 {name=R8 w=0.5e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 240 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 120 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 120 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 520 120 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 520 210 0 0 {name=R9 w=0.5e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 240 0 0 {name=l21 lab=vss}
T {50 uA tails from vbn} 640 120 0 0 0.2 0.2 {}
T {SECOND STAGE} 900 -420 0 0 0.3 0.3 {}
T {Diode loads keep p1 and p2 near one diode drop below vcc,} 900 -380 0 0 0.2 0.2 {}
T {so only z2 swings far when the decision changes sign.} 900 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M5 l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M6 l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=M7 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -150 0 1 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 -180 0 1 {name=l24 lab=vcc}
C {lab_pin.sym} 1020 -150 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 1220 -180 0 0 {name=l26 lab=vcc}
C {lab_pin.sym} 1220 -150 0 0 {name=l27 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1100 120 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1080 120 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1120 120 0 1 {name=l29 lab=vss}
C {sg13g2_pr/rppd.sym} 1120 210 0 0 {name=R10 w=0.5e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 240 0 0 {name=l30 lab=vss}
T {40 uA} 1160 120 0 0 0.2 0.2 {}
T {p1} 1040 -90 0 0 0.2 0.2 {}
T {p2} 1160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 -60 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l31 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -220 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -190 0 0 {name=l32 lab=vss}
T {THIRD STAGE} 1340 -560 0 0 0.3 0.3 {}
T {M9 and M11 copy the currents of M8 and M7 twice over, and M12 and M10 turn} 1340 -520 0 0 0.2 0.2 {}
T {the copy of M7 round. z2 trips where M5 and M6 carry equal currents, so} 1340 -500 0 0 0.2 0.2 {}
T {the later stages add no offset of their own. 0.5 mV at the input resolves} 1340 -480 0 0 0.2 0.2 {}
T {within 30 ns at typical.} 1340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -150 0 0 {name=M9 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -150 0 0 {name=M11 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 1 {name=M10 l=1u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M12 l=1u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 1420 -150 0 1 {name=l34 lab=vcc}
C {lab_pin.sym} 1620 -180 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} 1620 -150 0 1 {name=l36 lab=vcc}
C {lab_pin.sym} 1420 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1620 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l40 lab=vss}
T {z2} 1440 -100 0 0 0.2 0.2 {}
T {OUTPUT TO VDD} 1740 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1820 -150 0 0 {name=R11 w=0.5e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R11: about 200 kohm, 6 uA from vdd while term_cmp is high} 1760 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -180 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -150 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2020 -150 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l47 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -20 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 10 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 2160 -80 0 1 {name=l49 lab=term_cmp}
T {high while the replica is above its target, so the code must rise} 2040 60 0 0 0.2 0.2 {}
