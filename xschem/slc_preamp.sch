v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=thr0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=thr1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=thr2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=thr3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=thr4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=thr5}
C {ipin.sym} -400 320 0 0 {name=p9 lab=thr6}
C {ipin.sym} -400 360 0 0 {name=p10 lab=thr7}
C {opin.sym} -400 400 0 0 {name=p11 lab=outp}
C {opin.sym} -400 440 0 0 {name=p12 lab=outn}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vcc}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {ipin.sym} -400 560 0 0 {name=p15 lab=vbn}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL1 w=2u l=2.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {400 ohm loads shared by both pairs} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RL2 w=2u l=2.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=outn}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=e1}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vss}
T {signal pair} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=e2}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RE1 w=1u l=1.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=e1}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=sig}
T {degeneration keeps the pair linear past 320 mV} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RE2 w=1u l=1.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l15 lab=e2}
C {lab_pin.sym} 1600 30 0 1 {name=l16 lab=sig}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=sig}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=te_t1}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {signal tail} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=RT1 w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=te_t1}
C {lab_pin.sym} 320 250 0 1 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 220 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 190 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 620 220 0 0 {name=l24 lab=ofa}
C {lab_pin.sym} 660 250 0 1 {name=l25 lab=e3}
C {lab_pin.sym} 660 220 0 1 {name=l26 lab=vss}
T {offset pair, a copy of the signal pair} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 220 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 190 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 940 220 0 0 {name=l28 lab=ofb}
C {lab_pin.sym} 980 250 0 1 {name=l29 lab=e4}
C {lab_pin.sym} 980 220 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 220 0 0 {name=RE3 w=1u l=1.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 190 0 1 {name=l31 lab=e3}
C {lab_pin.sym} 1280 250 0 1 {name=l32 lab=ofs}
C {sg13g2_pr/rppd.sym} 1600 220 0 0 {name=RE4 w=1u l=1.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 190 0 1 {name=l33 lab=e4}
C {lab_pin.sym} 1600 250 0 1 {name=l34 lab=ofs}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 410 0 1 {name=l35 lab=ofs}
C {lab_pin.sym} -20 440 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=te_t2}
C {lab_pin.sym} 20 440 0 1 {name=l38 lab=vss}
T {offset tail equals the signal tail} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 440 0 0 {name=RT2 w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 410 0 1 {name=l39 lab=te_t2}
C {lab_pin.sym} 320 470 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 640 440 0 0 {name=RA0 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 410 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 640 470 0 1 {name=l42 lab=a0}
T {R-2R ladder, 2R of 3.5 kohm gives 2.5 mV a code} 680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 440 0 0 {name=RAT0 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 410 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 960 470 0 1 {name=l44 lab=a0}
T {termination} 1000 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 440 0 0 {name=RA1 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 410 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 1280 470 0 1 {name=l46 lab=a1}
C {sg13g2_pr/rppd.sym} 1600 440 0 0 {name=RS1A w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 410 0 1 {name=l47 lab=a0}
C {lab_pin.sym} 1600 470 0 1 {name=l48 lab=a1}
T {R is two 2R in parallel} 1640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RS1B w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 1 {name=l49 lab=a0}
C {lab_pin.sym} 0 690 0 1 {name=l50 lab=a1}
C {sg13g2_pr/rppd.sym} 320 660 0 0 {name=RA2 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 630 0 1 {name=l51 lab=vcc}
C {lab_pin.sym} 320 690 0 1 {name=l52 lab=a2}
C {sg13g2_pr/rppd.sym} 640 660 0 0 {name=RS2A w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 630 0 1 {name=l53 lab=a1}
C {lab_pin.sym} 640 690 0 1 {name=l54 lab=a2}
C {sg13g2_pr/rppd.sym} 960 660 0 0 {name=RS2B w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 630 0 1 {name=l55 lab=a1}
C {lab_pin.sym} 960 690 0 1 {name=l56 lab=a2}
C {sg13g2_pr/rppd.sym} 1280 660 0 0 {name=RA3 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 630 0 1 {name=l57 lab=vcc}
C {lab_pin.sym} 1280 690 0 1 {name=l58 lab=a3}
C {sg13g2_pr/rppd.sym} 1600 660 0 0 {name=RS3A w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 630 0 1 {name=l59 lab=a2}
C {lab_pin.sym} 1600 690 0 1 {name=l60 lab=a3}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RS3B w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 1 {name=l61 lab=a2}
C {lab_pin.sym} 0 910 0 1 {name=l62 lab=a3}
C {sg13g2_pr/rppd.sym} 320 880 0 0 {name=RA4 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 850 0 1 {name=l63 lab=vcc}
C {lab_pin.sym} 320 910 0 1 {name=l64 lab=a4}
C {sg13g2_pr/rppd.sym} 640 880 0 0 {name=RS4A w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 850 0 1 {name=l65 lab=a3}
C {lab_pin.sym} 640 910 0 1 {name=l66 lab=a4}
C {sg13g2_pr/rppd.sym} 960 880 0 0 {name=RS4B w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 850 0 1 {name=l67 lab=a3}
C {lab_pin.sym} 960 910 0 1 {name=l68 lab=a4}
C {sg13g2_pr/rppd.sym} 1280 880 0 0 {name=RA5 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 850 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 1280 910 0 1 {name=l70 lab=a5}
C {sg13g2_pr/rppd.sym} 1600 880 0 0 {name=RS5A w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 850 0 1 {name=l71 lab=a4}
C {lab_pin.sym} 1600 910 0 1 {name=l72 lab=a5}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RS5B w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l73 lab=a4}
C {lab_pin.sym} 0 1130 0 1 {name=l74 lab=a5}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=RA6 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1070 0 1 {name=l75 lab=vcc}
C {lab_pin.sym} 320 1130 0 1 {name=l76 lab=a6}
C {sg13g2_pr/rppd.sym} 640 1100 0 0 {name=RS6A w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1070 0 1 {name=l77 lab=a5}
C {lab_pin.sym} 640 1130 0 1 {name=l78 lab=a6}
C {sg13g2_pr/rppd.sym} 960 1100 0 0 {name=RS6B w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1070 0 1 {name=l79 lab=a5}
C {lab_pin.sym} 960 1130 0 1 {name=l80 lab=a6}
C {sg13g2_pr/rppd.sym} 1280 1100 0 0 {name=RA7 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1070 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} 1280 1130 0 1 {name=l82 lab=a7}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=RS7A w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1070 0 1 {name=l83 lab=a6}
C {lab_pin.sym} 1600 1130 0 1 {name=l84 lab=a7}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RS7B w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 1 {name=l85 lab=a6}
C {lab_pin.sym} 0 1350 0 1 {name=l86 lab=a7}
C {sg13g2_pr/rppd.sym} 320 1320 0 0 {name=RAT7 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1290 0 1 {name=l87 lab=vcc}
C {lab_pin.sym} 320 1350 0 1 {name=l88 lab=a7}
T {termination} 360 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1320 0 0 {name=RB1 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1290 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} 640 1350 0 1 {name=l90 lab=b7}
T {three 2R in parallel match the ladder output} 680 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1320 0 0 {name=RB2 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1290 0 1 {name=l91 lab=vcc}
C {lab_pin.sym} 960 1350 0 1 {name=l92 lab=b7}
C {sg13g2_pr/rppd.sym} 1280 1320 0 0 {name=RB3 w=1u l=13.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1290 0 1 {name=l93 lab=vcc}
C {lab_pin.sym} 1280 1350 0 1 {name=l94 lab=b7}
C {sg13g2_pr/cap_cpara.sym} 1600 1320 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1290 0 1 {name=l95 lab=ofa}
C {lab_pin.sym} 1600 1350 0 1 {name=l96 lab=vss}
T {30 um of Metal2} 1640 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l97 lab=ofb}
C {lab_pin.sym} 0 1570 0 1 {name=l98 lab=vss}
T {30 um of Metal2} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1540 0 0 {name=RO1 w=2u l=0.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1510 0 1 {name=l99 lab=a7}
C {lab_pin.sym} 320 1570 0 1 {name=l100 lab=ofa}
C {sg13g2_pr/rppd.sym} 640 1540 0 0 {name=RO2 w=2u l=0.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1510 0 1 {name=l101 lab=b7}
C {lab_pin.sym} 640 1570 0 1 {name=l102 lab=ofb}
C {sg13g2_pr/npn13G2.sym} 960 1540 0 0 {name=QC0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1510 0 1 {name=l103 lab=a0}
C {lab_pin.sym} 940 1540 0 0 {name=l104 lab=cas}
C {lab_pin.sym} 980 1570 0 1 {name=l105 lab=dc0}
C {lab_pin.sym} 980 1540 0 1 {name=l106 lab=vss}
T {cascode holds the source at a fixed Vce} 1000 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 1540 0 0 {name=QD0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 1510 0 1 {name=l107 lab=dc0}
C {lab_pin.sym} 1260 1540 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 1300 1570 0 1 {name=l109 lab=de0}
C {lab_pin.sym} 1300 1540 0 1 {name=l110 lab=vss}
T {half-unit DAC source} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1540 0 0 {name=RD0 w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1510 0 1 {name=l111 lab=de0}
C {lab_pin.sym} 1600 1570 0 1 {name=l112 lab=ds0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MD0 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l113 lab=ds0}
C {lab_pin.sym} -20 1760 0 0 {name=l114 lab=thr0}
C {lab_pin.sym} 20 1790 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l116 lab=vss}
T {R_on about 35 ohm against the 400 ohm emitter resistor} 40 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1760 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1730 0 1 {name=l117 lab=a1}
C {lab_pin.sym} 300 1760 0 0 {name=l118 lab=cas}
C {lab_pin.sym} 340 1790 0 1 {name=l119 lab=dc1}
C {lab_pin.sym} 340 1760 0 1 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1760 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1730 0 1 {name=l121 lab=dc1}
C {lab_pin.sym} 620 1760 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 660 1790 0 1 {name=l123 lab=de1}
C {lab_pin.sym} 660 1760 0 1 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 960 1760 0 0 {name=RD1 w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1730 0 1 {name=l125 lab=de1}
C {lab_pin.sym} 960 1790 0 1 {name=l126 lab=ds1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1760 0 0 {name=MD1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l127 lab=ds1}
C {lab_pin.sym} 1260 1760 0 0 {name=l128 lab=thr1}
C {lab_pin.sym} 1300 1790 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1300 1760 0 1 {name=l130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1760 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1730 0 1 {name=l131 lab=a2}
C {lab_pin.sym} 1580 1760 0 0 {name=l132 lab=cas}
C {lab_pin.sym} 1620 1790 0 1 {name=l133 lab=dc2}
C {lab_pin.sym} 1620 1760 0 1 {name=l134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1980 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1950 0 1 {name=l135 lab=dc2}
C {lab_pin.sym} -20 1980 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 20 2010 0 1 {name=l137 lab=de2}
C {lab_pin.sym} 20 1980 0 1 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 320 1980 0 0 {name=RD2 w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1950 0 1 {name=l139 lab=de2}
C {lab_pin.sym} 320 2010 0 1 {name=l140 lab=ds2}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1980 0 0 {name=MD2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1950 0 1 {name=l141 lab=ds2}
C {lab_pin.sym} 620 1980 0 0 {name=l142 lab=thr2}
C {lab_pin.sym} 660 2010 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 660 1980 0 1 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1980 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1950 0 1 {name=l145 lab=a3}
C {lab_pin.sym} 940 1980 0 0 {name=l146 lab=cas}
C {lab_pin.sym} 980 2010 0 1 {name=l147 lab=dc3}
C {lab_pin.sym} 980 1980 0 1 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1980 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 1950 0 1 {name=l149 lab=dc3}
C {lab_pin.sym} 1260 1980 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 1300 2010 0 1 {name=l151 lab=de3}
C {lab_pin.sym} 1300 1980 0 1 {name=l152 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1980 0 0 {name=RD3 w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1950 0 1 {name=l153 lab=de3}
C {lab_pin.sym} 1600 2010 0 1 {name=l154 lab=ds3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MD3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l155 lab=ds3}
C {lab_pin.sym} -20 2200 0 0 {name=l156 lab=thr3}
C {lab_pin.sym} 20 2230 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l158 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 2200 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 2170 0 1 {name=l159 lab=a4}
C {lab_pin.sym} 300 2200 0 0 {name=l160 lab=cas}
C {lab_pin.sym} 340 2230 0 1 {name=l161 lab=dc4}
C {lab_pin.sym} 340 2200 0 1 {name=l162 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 2200 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 2170 0 1 {name=l163 lab=dc4}
C {lab_pin.sym} 620 2200 0 0 {name=l164 lab=vbn}
C {lab_pin.sym} 660 2230 0 1 {name=l165 lab=de4}
C {lab_pin.sym} 660 2200 0 1 {name=l166 lab=vss}
C {sg13g2_pr/rppd.sym} 960 2200 0 0 {name=RD4 w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2170 0 1 {name=l167 lab=de4}
C {lab_pin.sym} 960 2230 0 1 {name=l168 lab=ds4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2200 0 0 {name=MD4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 1 {name=l169 lab=ds4}
C {lab_pin.sym} 1260 2200 0 0 {name=l170 lab=thr4}
C {lab_pin.sym} 1300 2230 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1300 2200 0 1 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 2200 0 0 {name=QC5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2170 0 1 {name=l173 lab=a5}
C {lab_pin.sym} 1580 2200 0 0 {name=l174 lab=cas}
C {lab_pin.sym} 1620 2230 0 1 {name=l175 lab=dc5}
C {lab_pin.sym} 1620 2200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2420 0 0 {name=QD5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2390 0 1 {name=l177 lab=dc5}
C {lab_pin.sym} -20 2420 0 0 {name=l178 lab=vbn}
C {lab_pin.sym} 20 2450 0 1 {name=l179 lab=de5}
C {lab_pin.sym} 20 2420 0 1 {name=l180 lab=vss}
C {sg13g2_pr/rppd.sym} 320 2420 0 0 {name=RD5 w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2390 0 1 {name=l181 lab=de5}
C {lab_pin.sym} 320 2450 0 1 {name=l182 lab=ds5}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2420 0 0 {name=MD5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2390 0 1 {name=l183 lab=ds5}
C {lab_pin.sym} 620 2420 0 0 {name=l184 lab=thr5}
C {lab_pin.sym} 660 2450 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 660 2420 0 1 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 2420 0 0 {name=QC6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 2390 0 1 {name=l187 lab=a6}
C {lab_pin.sym} 940 2420 0 0 {name=l188 lab=cas}
C {lab_pin.sym} 980 2450 0 1 {name=l189 lab=dc6}
C {lab_pin.sym} 980 2420 0 1 {name=l190 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 2420 0 0 {name=QD6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 2390 0 1 {name=l191 lab=dc6}
C {lab_pin.sym} 1260 2420 0 0 {name=l192 lab=vbn}
C {lab_pin.sym} 1300 2450 0 1 {name=l193 lab=de6}
C {lab_pin.sym} 1300 2420 0 1 {name=l194 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 2420 0 0 {name=RD6 w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2390 0 1 {name=l195 lab=de6}
C {lab_pin.sym} 1600 2450 0 1 {name=l196 lab=ds6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MD6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l197 lab=ds6}
C {lab_pin.sym} -20 2640 0 0 {name=l198 lab=thr6}
C {lab_pin.sym} 20 2670 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 20 2640 0 1 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 2640 0 0 {name=QC7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 2610 0 1 {name=l201 lab=b7}
C {lab_pin.sym} 300 2640 0 0 {name=l202 lab=cas}
C {lab_pin.sym} 340 2670 0 1 {name=l203 lab=dc7}
C {lab_pin.sym} 340 2640 0 1 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 2640 0 0 {name=QD7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 2610 0 1 {name=l205 lab=dc7}
C {lab_pin.sym} 620 2640 0 0 {name=l206 lab=vbn}
C {lab_pin.sym} 660 2670 0 1 {name=l207 lab=de7}
C {lab_pin.sym} 660 2640 0 1 {name=l208 lab=vss}
C {sg13g2_pr/rppd.sym} 960 2640 0 0 {name=RD7 w=0.5u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2610 0 1 {name=l209 lab=de7}
C {lab_pin.sym} 960 2670 0 1 {name=l210 lab=ds7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2640 0 0 {name=MD7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 1 {name=l211 lab=ds7}
C {lab_pin.sym} 1260 2640 0 0 {name=l212 lab=thr7}
C {lab_pin.sym} 1300 2670 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1300 2640 0 1 {name=l214 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 2640 0 0 {name=RC1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2610 0 1 {name=l215 lab=vcc}
C {lab_pin.sym} 1600 2670 0 1 {name=l216 lab=cas}
T {cascode bias at 0.6 vcc} 1640 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=RC2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2830 0 1 {name=l217 lab=cas}
C {lab_pin.sym} 0 2890 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2860 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l219 lab=outp}
C {lab_pin.sym} 320 2890 0 1 {name=l220 lab=vss}
T {preamp to master latch, 40 um} 360 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2860 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 2830 0 1 {name=l221 lab=outn}
C {lab_pin.sym} 640 2890 0 1 {name=l222 lab=vss}
T {preamp to master latch, 40 um} 680 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2860 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 2830 0 1 {name=l223 lab=sig}
C {lab_pin.sym} 960 2890 0 1 {name=l224 lab=vss}
T {inside the pair} 1000 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2860 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 1 {name=l225 lab=ofs}
C {lab_pin.sym} 1280 2890 0 1 {name=l226 lab=vss}
T {inside the pair} 1320 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2860 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 2830 0 1 {name=l227 lab=inp}
C {lab_pin.sym} 1600 2890 0 1 {name=l228 lab=vss}
T {input strap} 1640 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3080 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3050 0 1 {name=l229 lab=inn}
C {lab_pin.sym} 0 3110 0 1 {name=l230 lab=vss}
T {input strap} 40 3120 0 0 0.2 0.2 {}
