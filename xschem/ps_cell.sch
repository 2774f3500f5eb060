v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -720 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -680 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -640 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=ctlp}
C {ipin.sym} -400 -560 0 0 {name=p6 lab=ctln}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=kickp}
C {ipin.sym} -400 -480 0 0 {name=p8 lab=kickn}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -400 0 0 {name=p10 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p11 lab=vbn}
T {SLOW PATH} -60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 20 -90 0 0 {name=R3 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 -90 0 0 {name=R2 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -20 -90 2 0 {name=C2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 -90 2 0 {name=C1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 60 120 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 80 180 0 0 {name=R1 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 80 -20 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 -15 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
T {three RC stages, 600 ohm on 0.5 mA} -60 -260 0 0 0.2 0.2 {}
T {wire loads 3 fF a node, 4 fF on the shared loads} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 560 0 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 420 -90 0 0 {name=R5 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 -90 0 0 {name=R6 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 380 -90 2 0 {name=C3 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 -90 2 0 {name=C4 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 460 120 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 480 180 0 0 {name=R4 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 480 -20 0 0 {name=CP3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 -15 0 0 {name=CP4 model=cparasitic C=3f spiceprefix=X}
T {MIM 1.8 um square, about 20 ps of range a cell at slow, so ten cells} 340 -260 0 0 0.2 0.2 {}
T {Larger squares leave the stages unsettled after a half period at slow} 340 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 960 0 0 1 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 820 -90 0 0 {name=R9 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 940 -90 0 0 {name=R8 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 780 -90 2 0 {name=C6 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 -90 2 0 {name=C5 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 860 120 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 880 180 0 0 {name=R7 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 880 -20 0 0 {name=CP6 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1060 -15 0 0 {name=CP5 model=cparasitic C=3f spiceprefix=X}
T {BLEND} 1140 -300 0 0 0.2 0.2 {}
T {slow pair, fast pair, shared 300 ohm loads} 1140 -260 0 0 0.2 0.2 {}
T {300 ohm lets the blend settle within a half period at slow} 1140 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1360 0 0 1 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1520 0 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 1 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1400 -90 0 0 {name=R10 w=1.5e-6 l=1.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 -180 0 0 {name=R11 w=1.5e-6 l=1.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1460 -30 0 0 {name=CP7 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 -120 0 0 {name=CP8 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 90 0 0 {name=CP10 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1720 90 0 0 {name=CP9 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1140 620 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 620 0 1 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1200 740 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1220 800 0 0 {name=R15 w=0.5e-6 l=0.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1000 720 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1020 780 0 0 {name=R13 w=0.5e-6 l=14.324e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1460 720 0 1 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1440 780 0 0 {name=R14 w=0.5e-6 l=14.324e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {KICK} 940 560 0 0 0.2 0.2 {}
T {followers one Vbe down} 940 850 0 0 0.2 0.2 {}
T {kick tail 0.2 mA into the slow pair, a full-drive kick of 57 to 77 ps (fast, slow_cold)} 1260 850 0 0 0.2 0.2 {}
T {PREAMPLIFIER} 1840 -300 0 0 0.2 0.2 {}
T {300 ohm on 1 mA, restores the swing after the blend} 1840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2060 0 0 1 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1920 -90 0 0 {name=R18 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2040 -90 0 0 {name=R17 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1960 120 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 1980 180 0 0 {name=R16 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1980 -20 0 0 {name=CP13 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2160 -15 0 0 {name=CP12 model=cparasitic C=3f spiceprefix=X}
T {OUTPUT BUFFER} 2240 -300 0 0 0.2 0.2 {}
T {200 ohm on 1.5 mA for 300 mV} 2240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 0 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2460 0 0 1 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2320 -90 0 0 {name=R20 w=2e-6 l=1.273e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2440 -90 0 0 {name=R21 w=2e-6 l=1.273e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2360 120 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 2380 180 0 0 {name=R19 w=3e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 2380 -20 0 0 {name=CP14 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2560 -15 0 0 {name=CP15 model=cparasitic C=3f spiceprefix=X}
N 20 -60 20 -50 {}
N 20 -50 20 -30 {}
N 140 -60 140 -45 {}
N 140 -45 140 -30 {}
N -20 -60 20 -60 {}
N 140 -60 180 -60 {}
N 20 30 20 60 {}
N 20 60 80 60 {}
N 140 30 140 60 {}
N 80 60 140 60 {}
N 80 60 80 90 {}
N 20 -50 80 -50 {}
N 140 -45 260 -45 {}
N 420 -60 420 -50 {}
N 420 -50 420 -30 {}
N 540 -60 540 -45 {}
N 540 -45 540 -30 {}
N 380 -60 420 -60 {}
N 540 -60 580 -60 {}
N 420 30 420 60 {}
N 420 60 480 60 {}
N 540 30 540 60 {}
N 480 60 540 60 {}
N 480 60 480 90 {}
N 420 -50 480 -50 {}
N 540 -45 660 -45 {}
N 80 -50 340 -50 {}
N 340 -50 340 0 {}
N 340 0 380 0 {}
N 260 -45 300 -45 {}
N 300 -45 300 40 {}
N 300 40 620 40 {}
N 620 0 620 40 {}
N 580 0 620 0 {}
N 820 -60 820 -50 {}
N 820 -50 820 -30 {}
N 940 -60 940 -45 {}
N 940 -45 940 -30 {}
N 780 -60 820 -60 {}
N 940 -60 980 -60 {}
N 820 30 820 60 {}
N 820 60 880 60 {}
N 940 30 940 60 {}
N 880 60 940 60 {}
N 880 60 880 90 {}
N 820 -50 880 -50 {}
N 940 -45 1060 -45 {}
N 480 -50 740 -50 {}
N 740 -50 740 0 {}
N 740 0 780 0 {}
N 660 -45 700 -45 {}
N 700 -45 700 40 {}
N 700 40 1020 40 {}
N 1020 0 1020 40 {}
N 980 0 1020 0 {}
N 880 -50 1140 -50 {}
N 1140 -50 1140 0 {}
N 1140 0 1180 0 {}
N 1060 -45 1100 -45 {}
N 1100 -45 1100 40 {}
N 1100 40 1420 40 {}
N 1420 0 1420 40 {}
N 1380 0 1420 0 {}
N 1220 -60 1220 -30 {}
N 1540 -60 1540 -30 {}
N 1220 -60 1400 -60 {}
N 1400 -60 1460 -60 {}
N 1460 -60 1540 -60 {}
N 1340 -150 1340 -30 {}
N 1660 -150 1660 -30 {}
N 1340 -150 1500 -150 {}
N 1500 -150 1600 -150 {}
N 1600 -150 1660 -150 {}
N 1220 30 1220 60 {}
N 1340 30 1340 60 {}
N 1080 60 1160 60 {}
N 1160 60 1220 60 {}
N 1220 60 1320 60 {}
N 1320 60 1340 60 {}
N 1540 30 1540 60 {}
N 1660 30 1660 60 {}
N 1540 60 1600 60 {}
N 1600 60 1660 60 {}
N 1660 60 1720 60 {}
N 1320 60 1320 100 {}
N 1600 60 1600 100 {}
N 1160 60 1160 590 {}
N 1160 650 1160 680 {}
N 1160 680 1220 680 {}
N 1220 680 1280 680 {}
N 1280 650 1280 680 {}
N 1220 680 1220 710 {}
N 1020 750 1080 750 {}
N 1080 620 1080 750 {}
N 1080 620 1120 620 {}
N 1360 750 1440 750 {}
N 1360 620 1360 750 {}
N 1320 620 1360 620 {}
N 1920 -60 1920 -50 {}
N 1920 -50 1920 -30 {}
N 2040 -60 2040 -45 {}
N 2040 -45 2040 -30 {}
N 1920 30 1920 60 {}
N 1920 60 1980 60 {}
N 2040 30 2040 60 {}
N 1980 60 2040 60 {}
N 1980 60 1980 90 {}
N 1920 -50 1980 -50 {}
N 2040 -45 2160 -45 {}
N 1540 -60 1840 -60 {}
N 1840 -60 1840 0 {}
N 1840 0 1880 0 {}
N 1660 -150 2120 -150 {}
N 2120 -150 2120 0 {}
N 2080 0 2120 0 {}
N 2320 -60 2320 -50 {}
N 2320 -50 2320 -30 {}
N 2440 -60 2440 -45 {}
N 2440 -45 2440 -30 {}
N 2320 30 2320 60 {}
N 2320 60 2380 60 {}
N 2440 30 2440 60 {}
N 2380 60 2440 60 {}
N 2380 60 2380 90 {}
N 2320 -50 2380 -50 {}
N 2440 -45 2560 -45 {}
N 1980 -50 2240 -50 {}
N 2240 -50 2240 0 {}
N 2240 0 2280 0 {}
N 2160 -45 2200 -45 {}
N 2200 -45 2200 40 {}
N 2200 40 2520 40 {}
N 2520 0 2520 40 {}
N 2480 0 2520 0 {}
N 2380 -50 2680 -50 {}
N 2560 -45 2600 -45 {}
N 2600 -45 2600 40 {}
N 2600 40 2680 40 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 140 -120 0 1 {name=l4 lab=vcc}
C {lab_pin.sym} -20 -120 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 180 -120 0 1 {name=l6 lab=vcc}
C {lab_pin.sym} 80 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 40 120 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 80 210 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 80 10 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 260 15 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 180 0 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=l16 lab=vcc}
C {lab_pin.sym} 540 -120 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 380 -120 0 0 {name=l18 lab=vcc}
C {lab_pin.sym} 580 -120 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 480 120 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 440 120 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 480 210 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 480 10 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 660 15 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 940 -120 0 1 {name=l28 lab=vcc}
C {lab_pin.sym} 780 -120 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 980 -120 0 1 {name=l30 lab=vcc}
C {lab_pin.sym} 880 120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 840 120 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 880 210 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 880 10 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1060 15 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l40 lab=inn}
C {lab_pin.sym} 1700 0 0 1 {name=l41 lab=inp}
C {lab_pin.sym} 1400 -120 0 1 {name=l42 lab=vcc}
C {lab_pin.sym} 1500 -210 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 1460 0 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1600 -90 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1080 120 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1720 120 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1160 620 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1280 620 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1280 590 0 1 {name=l58 lab=vcc}
C {lab_pin.sym} 1220 740 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1180 740 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1220 830 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1020 720 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1020 690 0 1 {name=l63 lab=vcc}
C {lab_pin.sym} 980 720 0 0 {name=l64 lab=kickp}
C {lab_pin.sym} 1020 810 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1440 720 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1440 690 0 1 {name=l67 lab=vcc}
C {lab_pin.sym} 1480 720 0 1 {name=l68 lab=kickn}
C {lab_pin.sym} 1440 810 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1920 0 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2040 0 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1920 -120 0 1 {name=l72 lab=vcc}
C {lab_pin.sym} 2040 -120 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 1980 120 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1940 120 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 1980 210 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1980 10 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2160 15 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2440 0 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 2320 -120 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} 2440 -120 0 1 {name=l82 lab=vcc}
C {lab_pin.sym} 2380 120 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2340 120 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 2380 210 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2380 10 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2560 15 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2680 -50 0 1 {name=l88 lab=outp}
C {lab_pin.sym} 2680 40 0 1 {name=l89 lab=outn}
N 1360 130 1420 130 {}
N 1420 130 1460 130 {}
N 1460 130 1560 130 {}
N 1420 70 1460 70 {}
N 1460 130 1460 160 {}
N 1320 160 1320 220 {}
N 1320 220 1320 280 {}
N 1260 220 1320 220 {}
N 1600 160 1600 220 {}
N 1600 220 1600 280 {}
N 1600 220 1660 220 {}
N 1320 340 1320 370 {}
N 1600 340 1600 370 {}
N 1320 370 1460 370 {}
N 1460 370 1520 370 {}
N 1520 370 1600 370 {}
N 1460 370 1460 400 {}
C {sg13g2_pr/npn13G2.sym} 1340 130 0 1 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1580 130 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} 1420 100 0 0 {name=C7 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1460 100 0 0 {name=R22 w=0.5e-6 l=14.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1460 190 0 0 {name=R23 w=0.5e-6 l=67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1260 250 0 0 {name=CP16 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1660 250 0 0 {name=CP17 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 310 0 0 {name=M2 l=0.45u w=9.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 310 0 0 {name=M1 l=0.45u w=10.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1520 400 0 0 {name=CP11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1440 430 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 1460 490 0 0 {name=R12 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 130 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1600 130 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1460 70 0 1 {name=l92 lab=vcc}
C {lab_pin.sym} 1460 220 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1260 280 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1660 280 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 310 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1600 310 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1280 310 0 0 {name=l50 lab=ctlp}
C {lab_pin.sym} 1560 310 0 0 {name=l51 lab=ctln}
C {lab_pin.sym} 1460 430 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1420 430 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 1460 520 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1520 430 0 1 {name=l55 lab=vss}
T {STEERING} 1700 250 0 0 0.2 0.2 {}
T {hv MOS pair, so the control draws no DC current} 1700 280 0 0 0.2 0.2 {}
T {M1 10.8u against M2 9.0u. At zero control the slow share is W2/(W1+W2),} 1700 310 0 0 0.2 0.2 {}
T {which puts the middle of the delay range at the integrator centre. Both are 10 % wider to win} 1700 340 0 0 0.2 0.2 {}
T {back the Vgs that channel-length modulation costs at the cascoded drains (tail Vce at slow)} 1700 370 0 0 0.2 0.2 {}
T {steered tail 1 mA} 1480 550 0 0 0.2 0.2 {}
T {CASCODES} 1700 430 0 0 0.2 0.2 {}
T {sg13g2_moshv_parm.lib rates M1 and M2 3.0 V gate to bulk and 1.6 V drain to bulk.} 1700 460 0 0 0.2 0.2 {}
T {The blend emitters reach 1.93 V, so Q26 and Q27 hold the drains at vcas less a Vbe,} 1700 490 0 0 0.2 0.2 {}
T {1.10 V at slow_cold to 1.43 V at fast_devices_slow_passives (ps bench)} 1700 520 0 0 0.2 0.2 {}
T {R22 7.5k over R23 34k puts vcas 0.18 vcc below vcc, so it follows the blend emitters,} 1700 550 0 0 0.2 0.2 {}
T {on 60 uA. Cascode Vbc peaks at 0.63 V cold and 0.52 V hot, below where the base current} 1700 580 0 0 0.2 0.2 {}
T {of a lone npn13G2 at 0.5 mA starts to rise (above 0.7 V at -20 C, 0.55 V at 105 C)} 1700 610 0 0 0.2 0.2 {}
T {C7 holds vcas to vcc against the emitters' ripple} 1700 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 90 0 1 {name=l_slow1_t lab=slow1_t}
C {lab_pin.sym} 80 150 0 1 {name=l_slow1_te lab=slow1_te}
C {lab_pin.sym} 480 90 0 1 {name=l_slow2_t lab=slow2_t}
C {lab_pin.sym} 480 150 0 1 {name=l_slow2_te lab=slow2_te}
C {lab_pin.sym} 880 90 0 1 {name=l_slow3_t lab=slow3_t}
C {lab_pin.sym} 880 150 0 1 {name=l_slow3_te lab=slow3_te}
C {lab_pin.sym} 1460 400 0 1 {name=l_steer_t lab=steer_t}
C {lab_pin.sym} 1460 460 0 1 {name=l_steer_te lab=steer_te}
C {lab_pin.sym} 1220 710 0 1 {name=l_kick_t lab=kick_t}
C {lab_pin.sym} 1220 770 0 1 {name=l_kick_te lab=kick_te}
C {lab_pin.sym} 1980 90 0 1 {name=l_pre_t lab=pre_t}
C {lab_pin.sym} 1980 150 0 1 {name=l_pre_te lab=pre_te}
C {lab_pin.sym} 2380 90 0 1 {name=l_out_t lab=out_t}
C {lab_pin.sym} 2380 150 0 1 {name=l_out_te lab=out_te}
C {lab_pin.sym} 1220 30 0 1 {name=l_slow_e lab=slow_e}
C {lab_pin.sym} 1540 30 0 1 {name=l_fast_e lab=fast_e}
C {lab_pin.sym} 1320 160 0 0 {name=l_slow_d lab=slow_d}
C {lab_pin.sym} 1600 160 0 1 {name=l_fast_d lab=fast_d}
C {lab_pin.sym} 1560 130 0 0 {name=l_vcas lab=vcas}
