v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -80 0 0 0 {name=p1 lab=u1p}
C {ipin.sym} 180 0 0 0 {name=p2 lab=u1n}
C {ipin.sym} -80 700 0 0 {name=p3 lab=u2p}
C {ipin.sym} 180 700 0 0 {name=p4 lab=u2n}
C {ipin.sym} -80 1400 0 0 {name=p5 lab=u3p}
C {ipin.sym} 180 1400 0 0 {name=p6 lab=u3n}
C {ipin.sym} -80 2100 0 0 {name=p14 lab=u4p}
C {ipin.sym} 180 2100 0 0 {name=p15 lab=u4n}
C {ipin.sym} -80 2900 0 0 {name=p7 lab=hold}
C {opin.sym} 3400 -160 0 0 {name=p8 lab=intp}
C {opin.sym} 3400 -220 0 0 {name=p9 lab=intn}
C {iopin.sym} -60 -100 0 1 {name=p10 lab=vcc}
C {iopin.sym} 20 2790 0 1 {name=p11 lab=vdd}
C {iopin.sym} 1670 440 0 0 {name=p12 lab=vss}
C {iopin.sym} 520 230 0 1 {name=p13 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 200 0 1 {name=l3 lab=vss}
C {sg13g2_pr/rppd.sym} 20 290 0 0 {name=R1t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 320 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 70 2 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 40 0 1 {name=l5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 200 0 0 {name=Q2t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 200 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 280 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 280 290 0 0 {name=R2t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 320 0 1 {name=l9 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 170 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 100 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 100 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 100 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=hold_hi}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 620 380 0 0 {name=R10 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 740 300 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 760 380 0 0 {name=R30 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 880 300 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 900 380 0 0 {name=R31 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1020 300 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1040 380 0 0 {name=R32 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1160 300 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1180 380 0 0 {name=R33 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1300 300 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1320 380 0 0 {name=R34 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1440 300 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1460 380 0 0 {name=R35 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1580 300 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1600 380 0 0 {name=R36 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1680 210 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 240 0 1 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 700 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q3t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 900 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 20 900 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 20 990 0 0 {name=R3t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1020 0 1 {name=l19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 770 2 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 740 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 700 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 700 0 1 {name=l21 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 900 0 0 {name=Q4t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 900 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 280 900 0 1 {name=l23 lab=vss}
C {sg13g2_pr/rppd.sym} 280 990 0 0 {name=R4t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1020 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 870 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 900 0 1 {name=l25 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 800 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 800 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l29 lab=hold_hi}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 620 1080 0 0 {name=R14 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 740 1000 0 0 {name=Q40 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 760 1080 0 0 {name=R40 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 880 1000 0 0 {name=Q41 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 900 1080 0 0 {name=R41 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1020 1000 0 0 {name=Q42 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1040 1080 0 0 {name=R42 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1160 1000 0 0 {name=Q43 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1180 1080 0 0 {name=R43 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1300 1000 0 0 {name=Q44 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1320 1080 0 0 {name=R44 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1440 1000 0 0 {name=Q45 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1460 1080 0 0 {name=R45 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1580 1000 0 0 {name=Q46 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1600 1080 0 0 {name=R46 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1680 910 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 940 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -60 600 0 0 {name=l36 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1400 0 1 {name=l37 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=Q5t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 1600 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 20 1600 0 1 {name=l39 lab=vss}
C {sg13g2_pr/rppd.sym} 20 1690 0 0 {name=R5t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1720 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1470 2 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 1440 0 1 {name=l41 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 1400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1400 0 1 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 1600 0 0 {name=Q6t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 1600 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 280 1600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 280 1690 0 0 {name=R6t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1720 0 1 {name=l45 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1570 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 1600 0 1 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 1500 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 980 1500 0 0 {name=l50 lab=hold_hi}
C {sg13g2_pr/npn13G2.sym} 600 1700 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 620 1780 0 0 {name=R19 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 740 1700 0 0 {name=Q60 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 760 1780 0 0 {name=R60 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 880 1700 0 0 {name=Q61 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 900 1780 0 0 {name=R61 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1020 1700 0 0 {name=Q62 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1040 1780 0 0 {name=R62 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1160 1700 0 0 {name=Q63 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1180 1780 0 0 {name=R63 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1300 1700 0 0 {name=Q64 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1320 1780 0 0 {name=R64 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1440 1700 0 0 {name=Q65 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1460 1780 0 0 {name=R65 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1580 1700 0 0 {name=Q66 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1600 1780 0 0 {name=R66 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1680 1610 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1640 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 520 930 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1670 1140 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 1630 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1670 1840 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -60 1300 0 0 {name=l58 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 0 2100 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2100 0 1 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2300 0 0 {name=Q25t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 2300 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 20 2300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 20 2390 0 0 {name=R25t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2420 0 1 {name=l69 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2170 2 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 2140 0 1 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 2100 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 2100 0 1 {name=l71 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 2300 0 0 {name=Q26t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 2300 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 280 2300 0 1 {name=l73 lab=vss}
C {sg13g2_pr/rppd.sym} 280 2390 0 0 {name=R26t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 2420 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2270 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 2300 0 1 {name=l75 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2200 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 2200 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 2200 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 2200 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 820 2200 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1020 2200 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 980 2200 0 0 {name=l79 lab=hold_hi}
C {sg13g2_pr/npn13G2.sym} 600 2400 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 620 2480 0 0 {name=R24 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 740 2400 0 0 {name=Q50 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 760 2480 0 0 {name=R50 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 880 2400 0 0 {name=Q51 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 900 2480 0 0 {name=R51 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1020 2400 0 0 {name=Q52 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1040 2480 0 0 {name=R52 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1160 2400 0 0 {name=Q53 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1180 2480 0 0 {name=R53 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1300 2400 0 0 {name=Q54 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1320 2480 0 0 {name=R54 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1440 2400 0 0 {name=Q55 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1460 2480 0 0 {name=R55 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1580 2400 0 0 {name=Q56 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1600 2480 0 0 {name=R56 w=1e-6 l=21.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1680 2310 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 2340 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 520 2330 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1670 2540 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -60 2000 0 0 {name=l83 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2850 0 0 {name=M1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2950 0 0 {name=M2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 2950 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 20 2980 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2900 0 0 {name=M3 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2900 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 220 2930 0 1 {name=l63 lab=vss}
C {sg13g2_pr/rhigh.sym} 220 2790 0 0 {name=R20 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 2760 0 1 {name=l64 lab=vcc}
C {lab_pin.sym} 320 2840 0 1 {name=l65 lab=hold_hi}
N 20 -100 20 -30 {}
N 20 30 20 100 {}
N 20 100 20 170 {}
N 20 230 20 260 {}
N 280 -100 280 -30 {}
N 280 30 280 140 {}
N 280 140 280 170 {}
N 280 230 280 260 {}
N 620 -40 620 70 {}
N 820 -100 820 70 {}
N 1020 -100 1020 70 {}
N 620 130 620 180 {}
N 820 130 820 180 {}
N 1020 130 1020 180 {}
N 620 180 620 270 {}
N 560 300 580 300 {}
N 560 230 560 300 {}
N 620 300 650 300 {}
N 650 300 650 440 {}
N 620 330 620 350 {}
N 620 410 620 440 {}
N 760 180 760 270 {}
N 700 300 720 300 {}
N 700 230 700 300 {}
N 760 300 790 300 {}
N 790 300 790 440 {}
N 760 330 760 350 {}
N 760 410 760 440 {}
N 900 180 900 270 {}
N 840 300 860 300 {}
N 840 230 840 300 {}
N 900 300 930 300 {}
N 930 300 930 440 {}
N 900 330 900 350 {}
N 900 410 900 440 {}
N 1040 180 1040 270 {}
N 980 300 1000 300 {}
N 980 230 980 300 {}
N 1040 300 1070 300 {}
N 1070 300 1070 440 {}
N 1040 330 1040 350 {}
N 1040 410 1040 440 {}
N 1180 180 1180 270 {}
N 1120 300 1140 300 {}
N 1120 230 1120 300 {}
N 1180 300 1210 300 {}
N 1210 300 1210 440 {}
N 1180 330 1180 350 {}
N 1180 410 1180 440 {}
N 1320 180 1320 270 {}
N 1260 300 1280 300 {}
N 1260 230 1260 300 {}
N 1320 300 1350 300 {}
N 1350 300 1350 440 {}
N 1320 330 1320 350 {}
N 1320 410 1320 440 {}
N 1460 180 1460 270 {}
N 1400 300 1420 300 {}
N 1400 230 1400 300 {}
N 1460 300 1490 300 {}
N 1490 300 1490 440 {}
N 1460 330 1460 350 {}
N 1460 410 1460 440 {}
N 1600 180 1600 270 {}
N 1540 300 1560 300 {}
N 1540 230 1540 300 {}
N 1600 300 1630 300 {}
N 1630 300 1630 440 {}
N 1600 330 1600 350 {}
N 1600 410 1600 440 {}
N 620 180 760 180 {}
N 760 180 820 180 {}
N 820 180 900 180 {}
N 900 180 1020 180 {}
N 1020 180 1040 180 {}
N 1040 180 1180 180 {}
N 1180 180 1320 180 {}
N 1320 180 1460 180 {}
N 1460 180 1600 180 {}
N 1600 180 1680 180 {}
N 520 230 560 230 {}
N 560 230 700 230 {}
N 700 230 840 230 {}
N 840 230 980 230 {}
N 980 230 1120 230 {}
N 1120 230 1260 230 {}
N 1260 230 1400 230 {}
N 1400 230 1540 230 {}
N 620 440 650 440 {}
N 650 440 760 440 {}
N 760 440 790 440 {}
N 790 440 900 440 {}
N 900 440 930 440 {}
N 930 440 1040 440 {}
N 1040 440 1070 440 {}
N 1070 440 1180 440 {}
N 1180 440 1210 440 {}
N 1210 440 1320 440 {}
N 1320 440 1350 440 {}
N 1350 440 1460 440 {}
N 1460 440 1490 440 {}
N 1490 440 1600 440 {}
N 1600 440 1630 440 {}
N 1630 440 1670 440 {}
N 20 100 360 100 {}
N 360 100 580 100 {}
N 280 140 420 140 {}
N 420 140 740 140 {}
N 740 100 740 140 {}
N 740 100 780 100 {}
N -60 -100 20 -100 {}
N 20 -100 280 -100 {}
N 280 -100 820 -100 {}
N 820 -100 1020 -100 {}
N 620 -40 3200 -40 {}
N 20 600 20 670 {}
N 20 730 20 800 {}
N 20 800 20 870 {}
N 20 930 20 960 {}
N 280 600 280 670 {}
N 280 730 280 840 {}
N 280 840 280 870 {}
N 280 930 280 960 {}
N 620 660 620 770 {}
N 820 600 820 770 {}
N 1020 600 1020 770 {}
N 620 830 620 880 {}
N 820 830 820 880 {}
N 1020 830 1020 880 {}
N 620 880 620 970 {}
N 560 1000 580 1000 {}
N 560 930 560 1000 {}
N 620 1000 650 1000 {}
N 650 1000 650 1140 {}
N 620 1030 620 1050 {}
N 620 1110 620 1140 {}
N 760 880 760 970 {}
N 700 1000 720 1000 {}
N 700 930 700 1000 {}
N 760 1000 790 1000 {}
N 790 1000 790 1140 {}
N 760 1030 760 1050 {}
N 760 1110 760 1140 {}
N 900 880 900 970 {}
N 840 1000 860 1000 {}
N 840 930 840 1000 {}
N 900 1000 930 1000 {}
N 930 1000 930 1140 {}
N 900 1030 900 1050 {}
N 900 1110 900 1140 {}
N 1040 880 1040 970 {}
N 980 1000 1000 1000 {}
N 980 930 980 1000 {}
N 1040 1000 1070 1000 {}
N 1070 1000 1070 1140 {}
N 1040 1030 1040 1050 {}
N 1040 1110 1040 1140 {}
N 1180 880 1180 970 {}
N 1120 1000 1140 1000 {}
N 1120 930 1120 1000 {}
N 1180 1000 1210 1000 {}
N 1210 1000 1210 1140 {}
N 1180 1030 1180 1050 {}
N 1180 1110 1180 1140 {}
N 1320 880 1320 970 {}
N 1260 1000 1280 1000 {}
N 1260 930 1260 1000 {}
N 1320 1000 1350 1000 {}
N 1350 1000 1350 1140 {}
N 1320 1030 1320 1050 {}
N 1320 1110 1320 1140 {}
N 1460 880 1460 970 {}
N 1400 1000 1420 1000 {}
N 1400 930 1400 1000 {}
N 1460 1000 1490 1000 {}
N 1490 1000 1490 1140 {}
N 1460 1030 1460 1050 {}
N 1460 1110 1460 1140 {}
N 1600 880 1600 970 {}
N 1540 1000 1560 1000 {}
N 1540 930 1540 1000 {}
N 1600 1000 1630 1000 {}
N 1630 1000 1630 1140 {}
N 1600 1030 1600 1050 {}
N 1600 1110 1600 1140 {}
N 620 880 760 880 {}
N 760 880 820 880 {}
N 820 880 900 880 {}
N 900 880 1020 880 {}
N 1020 880 1040 880 {}
N 1040 880 1180 880 {}
N 1180 880 1320 880 {}
N 1320 880 1460 880 {}
N 1460 880 1600 880 {}
N 1600 880 1680 880 {}
N 520 930 560 930 {}
N 560 930 700 930 {}
N 700 930 840 930 {}
N 840 930 980 930 {}
N 980 930 1120 930 {}
N 1120 930 1260 930 {}
N 1260 930 1400 930 {}
N 1400 930 1540 930 {}
N 620 1140 650 1140 {}
N 650 1140 760 1140 {}
N 760 1140 790 1140 {}
N 790 1140 900 1140 {}
N 900 1140 930 1140 {}
N 930 1140 1040 1140 {}
N 1040 1140 1070 1140 {}
N 1070 1140 1180 1140 {}
N 1180 1140 1210 1140 {}
N 1210 1140 1320 1140 {}
N 1320 1140 1350 1140 {}
N 1350 1140 1460 1140 {}
N 1460 1140 1490 1140 {}
N 1490 1140 1600 1140 {}
N 1600 1140 1630 1140 {}
N 1630 1140 1670 1140 {}
N 20 800 360 800 {}
N 280 840 420 840 {}
N 740 800 740 840 {}
N 740 800 780 800 {}
N -60 600 20 600 {}
N 20 600 280 600 {}
N 280 600 820 600 {}
N 820 600 1020 600 {}
N 20 1300 20 1370 {}
N 20 1430 20 1500 {}
N 20 1500 20 1570 {}
N 20 1630 20 1660 {}
N 280 1300 280 1370 {}
N 280 1430 280 1540 {}
N 280 1540 280 1570 {}
N 280 1630 280 1660 {}
N 620 1360 620 1470 {}
N 820 1300 820 1470 {}
N 1020 1300 1020 1470 {}
N 620 1530 620 1580 {}
N 820 1530 820 1580 {}
N 1020 1530 1020 1580 {}
N 620 1580 620 1670 {}
N 560 1700 580 1700 {}
N 560 1630 560 1700 {}
N 620 1700 650 1700 {}
N 650 1700 650 1840 {}
N 620 1730 620 1750 {}
N 620 1810 620 1840 {}
N 760 1580 760 1670 {}
N 700 1700 720 1700 {}
N 700 1630 700 1700 {}
N 760 1700 790 1700 {}
N 790 1700 790 1840 {}
N 760 1730 760 1750 {}
N 760 1810 760 1840 {}
N 900 1580 900 1670 {}
N 840 1700 860 1700 {}
N 840 1630 840 1700 {}
N 900 1700 930 1700 {}
N 930 1700 930 1840 {}
N 900 1730 900 1750 {}
N 900 1810 900 1840 {}
N 1040 1580 1040 1670 {}
N 980 1700 1000 1700 {}
N 980 1630 980 1700 {}
N 1040 1700 1070 1700 {}
N 1070 1700 1070 1840 {}
N 1040 1730 1040 1750 {}
N 1040 1810 1040 1840 {}
N 1180 1580 1180 1670 {}
N 1120 1700 1140 1700 {}
N 1120 1630 1120 1700 {}
N 1180 1700 1210 1700 {}
N 1210 1700 1210 1840 {}
N 1180 1730 1180 1750 {}
N 1180 1810 1180 1840 {}
N 1320 1580 1320 1670 {}
N 1260 1700 1280 1700 {}
N 1260 1630 1260 1700 {}
N 1320 1700 1350 1700 {}
N 1350 1700 1350 1840 {}
N 1320 1730 1320 1750 {}
N 1320 1810 1320 1840 {}
N 1460 1580 1460 1670 {}
N 1400 1700 1420 1700 {}
N 1400 1630 1400 1700 {}
N 1460 1700 1490 1700 {}
N 1490 1700 1490 1840 {}
N 1460 1730 1460 1750 {}
N 1460 1810 1460 1840 {}
N 1600 1580 1600 1670 {}
N 1540 1700 1560 1700 {}
N 1540 1630 1540 1700 {}
N 1600 1700 1630 1700 {}
N 1630 1700 1630 1840 {}
N 1600 1730 1600 1750 {}
N 1600 1810 1600 1840 {}
N 620 1580 760 1580 {}
N 760 1580 820 1580 {}
N 820 1580 900 1580 {}
N 900 1580 1020 1580 {}
N 1020 1580 1040 1580 {}
N 1040 1580 1180 1580 {}
N 1180 1580 1320 1580 {}
N 1320 1580 1460 1580 {}
N 1460 1580 1600 1580 {}
N 1600 1580 1680 1580 {}
N 520 1630 560 1630 {}
N 560 1630 700 1630 {}
N 700 1630 840 1630 {}
N 840 1630 980 1630 {}
N 980 1630 1120 1630 {}
N 1120 1630 1260 1630 {}
N 1260 1630 1400 1630 {}
N 1400 1630 1540 1630 {}
N 620 1840 650 1840 {}
N 650 1840 760 1840 {}
N 760 1840 790 1840 {}
N 790 1840 900 1840 {}
N 900 1840 930 1840 {}
N 930 1840 1040 1840 {}
N 1040 1840 1070 1840 {}
N 1070 1840 1180 1840 {}
N 1180 1840 1210 1840 {}
N 1210 1840 1320 1840 {}
N 1320 1840 1350 1840 {}
N 1350 1840 1460 1840 {}
N 1460 1840 1490 1840 {}
N 1490 1840 1600 1840 {}
N 1600 1840 1630 1840 {}
N 1630 1840 1670 1840 {}
N 20 1500 360 1500 {}
N 360 1500 580 1500 {}
N 280 1540 420 1540 {}
N 420 1540 740 1540 {}
N 740 1500 740 1540 {}
N 740 1500 780 1500 {}
N -60 1300 20 1300 {}
N 20 1300 280 1300 {}
N 280 1300 820 1300 {}
N 820 1300 1020 1300 {}
N 3200 -160 3200 -40 {}
N 3200 -160 3400 -160 {}
N 3260 -220 3260 660 {}
N 3260 -220 3400 -220 {}
N 20 2790 20 2820 {}
N -40 2850 -20 2850 {}
N -40 2850 -40 2900 {}
N -40 2900 -40 2950 {}
N -40 2950 -20 2950 {}
N -80 2900 -40 2900 {}
N 20 2880 20 2900 {}
N 20 2900 20 2920 {}
N 20 2900 180 2900 {}
N 220 2820 220 2840 {}
N 220 2840 220 2870 {}
N 220 2840 320 2840 {}
N -80 0 -20 0 {}
N 180 0 240 0 {}
N -80 700 -20 700 {}
N 180 700 240 700 {}
N -80 1400 -20 1400 {}
N 180 1400 240 1400 {}
N 20 2000 20 2070 {}
N 20 2130 20 2200 {}
N 20 2200 20 2270 {}
N 20 2330 20 2360 {}
N 280 2000 280 2070 {}
N 280 2130 280 2240 {}
N 280 2240 280 2270 {}
N 280 2330 280 2360 {}
N 620 2060 620 2170 {}
N 820 2000 820 2170 {}
N 1020 2000 1020 2170 {}
N 620 2230 620 2280 {}
N 820 2230 820 2280 {}
N 1020 2230 1020 2280 {}
N 620 2280 620 2370 {}
N 560 2400 580 2400 {}
N 560 2330 560 2400 {}
N 620 2400 650 2400 {}
N 650 2400 650 2540 {}
N 620 2430 620 2450 {}
N 620 2510 620 2540 {}
N 760 2280 760 2370 {}
N 700 2400 720 2400 {}
N 700 2330 700 2400 {}
N 760 2400 790 2400 {}
N 790 2400 790 2540 {}
N 760 2430 760 2450 {}
N 760 2510 760 2540 {}
N 900 2280 900 2370 {}
N 840 2400 860 2400 {}
N 840 2330 840 2400 {}
N 900 2400 930 2400 {}
N 930 2400 930 2540 {}
N 900 2430 900 2450 {}
N 900 2510 900 2540 {}
N 1040 2280 1040 2370 {}
N 980 2400 1000 2400 {}
N 980 2330 980 2400 {}
N 1040 2400 1070 2400 {}
N 1070 2400 1070 2540 {}
N 1040 2430 1040 2450 {}
N 1040 2510 1040 2540 {}
N 1180 2280 1180 2370 {}
N 1120 2400 1140 2400 {}
N 1120 2330 1120 2400 {}
N 1180 2400 1210 2400 {}
N 1210 2400 1210 2540 {}
N 1180 2430 1180 2450 {}
N 1180 2510 1180 2540 {}
N 1320 2280 1320 2370 {}
N 1260 2400 1280 2400 {}
N 1260 2330 1260 2400 {}
N 1320 2400 1350 2400 {}
N 1350 2400 1350 2540 {}
N 1320 2430 1320 2450 {}
N 1320 2510 1320 2540 {}
N 1460 2280 1460 2370 {}
N 1400 2400 1420 2400 {}
N 1400 2330 1400 2400 {}
N 1460 2400 1490 2400 {}
N 1490 2400 1490 2540 {}
N 1460 2430 1460 2450 {}
N 1460 2510 1460 2540 {}
N 1600 2280 1600 2370 {}
N 1540 2400 1560 2400 {}
N 1540 2330 1540 2400 {}
N 1600 2400 1630 2400 {}
N 1630 2400 1630 2540 {}
N 1600 2430 1600 2450 {}
N 1600 2510 1600 2540 {}
N 620 2280 760 2280 {}
N 760 2280 820 2280 {}
N 820 2280 900 2280 {}
N 900 2280 1020 2280 {}
N 1020 2280 1040 2280 {}
N 1040 2280 1180 2280 {}
N 1180 2280 1320 2280 {}
N 1320 2280 1460 2280 {}
N 1460 2280 1600 2280 {}
N 1600 2280 1680 2280 {}
N 520 2330 560 2330 {}
N 560 2330 700 2330 {}
N 700 2330 840 2330 {}
N 840 2330 980 2330 {}
N 980 2330 1120 2330 {}
N 1120 2330 1260 2330 {}
N 1260 2330 1400 2330 {}
N 1400 2330 1540 2330 {}
N 620 2540 650 2540 {}
N 650 2540 760 2540 {}
N 760 2540 790 2540 {}
N 790 2540 900 2540 {}
N 900 2540 930 2540 {}
N 930 2540 1040 2540 {}
N 1040 2540 1070 2540 {}
N 1070 2540 1180 2540 {}
N 1180 2540 1210 2540 {}
N 1210 2540 1320 2540 {}
N 1320 2540 1350 2540 {}
N 1350 2540 1460 2540 {}
N 1460 2540 1490 2540 {}
N 1490 2540 1600 2540 {}
N 1600 2540 1630 2540 {}
N 1630 2540 1670 2540 {}
N 20 2200 360 2200 {}
N 360 2200 580 2200 {}
N 280 2240 420 2240 {}
N 420 2240 740 2240 {}
N 740 2200 740 2240 {}
N 740 2200 780 2200 {}
N -60 2000 20 2000 {}
N 20 2000 280 2000 {}
N 280 2000 820 2000 {}
N 820 2000 1020 2000 {}
N -80 2100 -20 2100 {}
N 180 2100 240 2100 {}
N 360 800 580 800 {}
N 420 840 740 840 {}
N 620 660 3260 660 {}
N 3260 660 3260 1360 {}
N 620 1360 3260 1360 {}
N 3200 -40 3200 2060 {}
N 620 2060 3200 2060 {}
T {U1 into intp, else to the dump} -120 -160 0 0 0.2 0.2 {}
T {U2 into intn} -120 540 0 0 0.2 0.2 {}
T {U3 into intn} -120 1240 0 0 0.2 0.2 {}
T {U4 into intp} -120 1940 0 0 0.2 0.2 {}
T {U1, U4 high: intp falls, control down, clock earlier. U2, U3 high: intn falls, control up.} -120 -420 0 0 0.3 0.3 {}
T {Each leg takes its sign from the side its collector joins. An XOR with its outputs swapped} -120 -380 0 0 0.2 0.2 {}
T {would steer its leg into the integrator for the whole period, not only during its pulse.} -120 -360 0 0 0.2 0.2 {}
T {Q1 to Q6, Q25 and Q26 shift the switch bases one Vbe down, so the collectors can sit at} -120 380 0 0 0.2 0.2 {}
T {the integrator. Their tails need no matching, because the pairs switch fully.} -120 400 0 0 0.2 0.2 {}
T {Q10, Q30 to Q36: the unit tail, eight legs of 33 uA, each Nx=1 over its own rppd.} 1800 60 0 0 0.2 0.2 {}
T {The kit draws one emitter area for every instance whatever its Nx (10 % sigma, 2.5 mV of Vbe),} 1800 80 0 0 0.2 0.2 {}
T {so the tail is split to average eight draws, and 0.18 V across each 1 u x 21.73 u resistor} 1800 100 0 0 0.2 0.2 {}
T {keeps its own mismatch near 1 %. U1 + U4 - U2 - U3 then has about 2.5 uA sigma, against 13 uA} 1800 120 0 0 0.2 0.2 {}
T {with one leg of 0.5 u x 0.65 u. The other three tails are drawn the same way.} 1800 140 0 0 0.2 0.2 {}
T {The legs run at a sixteenth of the bias cell's current density, so the unit current} 1800 160 0 0 0.2 0.2 {}
T {moves more with temperature than before: 5 % lower at slow_cold.} 1800 180 0 0 0.2 0.2 {}
T {hold takes the tail to the dump} 1040 60 0 0 0.2 0.2 {}
T {C1 to C12: wiring estimate} -120 2540 0 0 0.2 0.2 {}
T {hold low: M3 pulls hold_hi near vss} 260 2950 0 0 0.2 0.2 {}
T {R20: about 100 k, 25 uA while running} 260 2730 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l_leg1_t lab=leg1_t}
C {lab_pin.sym} 620 330 0 1 {name=l_leg1_te1 lab=leg1_te1}
C {lab_pin.sym} 760 330 0 1 {name=l_leg1_te2 lab=leg1_te2}
C {lab_pin.sym} 900 330 0 1 {name=l_leg1_te3 lab=leg1_te3}
C {lab_pin.sym} 1040 330 0 1 {name=l_leg1_te4 lab=leg1_te4}
C {lab_pin.sym} 1180 330 0 1 {name=l_leg1_te5 lab=leg1_te5}
C {lab_pin.sym} 1320 330 0 1 {name=l_leg1_te6 lab=leg1_te6}
C {lab_pin.sym} 1460 330 0 1 {name=l_leg1_te7 lab=leg1_te7}
C {lab_pin.sym} 1600 330 0 1 {name=l_leg1_te8 lab=leg1_te8}
C {lab_pin.sym} 620 970 0 1 {name=l_leg2_t lab=leg2_t}
C {lab_pin.sym} 620 1030 0 1 {name=l_leg2_te1 lab=leg2_te1}
C {lab_pin.sym} 760 1030 0 1 {name=l_leg2_te2 lab=leg2_te2}
C {lab_pin.sym} 900 1030 0 1 {name=l_leg2_te3 lab=leg2_te3}
C {lab_pin.sym} 1040 1030 0 1 {name=l_leg2_te4 lab=leg2_te4}
C {lab_pin.sym} 1180 1030 0 1 {name=l_leg2_te5 lab=leg2_te5}
C {lab_pin.sym} 1320 1030 0 1 {name=l_leg2_te6 lab=leg2_te6}
C {lab_pin.sym} 1460 1030 0 1 {name=l_leg2_te7 lab=leg2_te7}
C {lab_pin.sym} 1600 1030 0 1 {name=l_leg2_te8 lab=leg2_te8}
C {lab_pin.sym} 620 1670 0 1 {name=l_leg3_t lab=leg3_t}
C {lab_pin.sym} 620 1730 0 1 {name=l_leg3_te1 lab=leg3_te1}
C {lab_pin.sym} 760 1730 0 1 {name=l_leg3_te2 lab=leg3_te2}
C {lab_pin.sym} 900 1730 0 1 {name=l_leg3_te3 lab=leg3_te3}
C {lab_pin.sym} 1040 1730 0 1 {name=l_leg3_te4 lab=leg3_te4}
C {lab_pin.sym} 1180 1730 0 1 {name=l_leg3_te5 lab=leg3_te5}
C {lab_pin.sym} 1320 1730 0 1 {name=l_leg3_te6 lab=leg3_te6}
C {lab_pin.sym} 1460 1730 0 1 {name=l_leg3_te7 lab=leg3_te7}
C {lab_pin.sym} 1600 1730 0 1 {name=l_leg3_te8 lab=leg3_te8}
C {lab_pin.sym} 620 2370 0 1 {name=l_leg4_t lab=leg4_t}
C {lab_pin.sym} 620 2430 0 1 {name=l_leg4_te1 lab=leg4_te1}
C {lab_pin.sym} 760 2430 0 1 {name=l_leg4_te2 lab=leg4_te2}
C {lab_pin.sym} 900 2430 0 1 {name=l_leg4_te3 lab=leg4_te3}
C {lab_pin.sym} 1040 2430 0 1 {name=l_leg4_te4 lab=leg4_te4}
C {lab_pin.sym} 1180 2430 0 1 {name=l_leg4_te5 lab=leg4_te5}
C {lab_pin.sym} 1320 2430 0 1 {name=l_leg4_te6 lab=leg4_te6}
C {lab_pin.sym} 1460 2430 0 1 {name=l_leg4_te7 lab=leg4_te7}
C {lab_pin.sym} 1600 2430 0 1 {name=l_leg4_te8 lab=leg4_te8}
