v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clkp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clkn}
C {opin.sym} -400 160 0 0 {name=p5 lab=qp}
C {opin.sym} -400 200 0 0 {name=p6 lab=qn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clock followers shared by both latches} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clkn}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=ckn}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QTE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=ckp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=te_te1}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RTE1 w=1u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l13 lab=te_te1}
C {lab_pin.sym} 960 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=QTE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=ckn}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=te_te2}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RTE2 w=1u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l19 lab=te_te2}
C {lab_pin.sym} 1600 30 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RM1 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 0 250 0 1 {name=l22 lab=mp}
T {300 mV swing at 1 mA} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=RM2 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 320 250 0 1 {name=l24 lab=mn}
C {sg13g2_pr/npn13G2.sym} 640 220 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 190 0 1 {name=l25 lab=mn}
C {lab_pin.sym} 620 220 0 0 {name=l26 lab=dp}
C {lab_pin.sym} 660 250 0 1 {name=l27 lab=mt}
C {lab_pin.sym} 660 220 0 1 {name=l28 lab=vss}
T {master tracks while clkp is low} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 220 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 190 0 1 {name=l29 lab=mp}
C {lab_pin.sym} 940 220 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 980 250 0 1 {name=l31 lab=mt}
C {lab_pin.sym} 980 220 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 220 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 190 0 1 {name=l33 lab=mn}
C {lab_pin.sym} 1260 220 0 0 {name=l34 lab=mp}
C {lab_pin.sym} 1300 250 0 1 {name=l35 lab=mh}
C {lab_pin.sym} 1300 220 0 1 {name=l36 lab=vss}
T {hold pair} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 220 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 190 0 1 {name=l37 lab=mp}
C {lab_pin.sym} 1580 220 0 0 {name=l38 lab=mn}
C {lab_pin.sym} 1620 250 0 1 {name=l39 lab=mh}
C {lab_pin.sym} 1620 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=mt}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=mc}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 440 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 410 0 1 {name=l45 lab=mh}
C {lab_pin.sym} 300 440 0 0 {name=l46 lab=ckp}
C {lab_pin.sym} 340 470 0 1 {name=l47 lab=mc}
C {lab_pin.sym} 340 440 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 440 0 0 {name=QTM model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 660 410 0 1 {name=l49 lab=mc}
C {lab_pin.sym} 620 440 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 660 470 0 1 {name=l51 lab=te_tm}
C {lab_pin.sym} 660 440 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 960 440 0 0 {name=RTM w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 410 0 1 {name=l53 lab=te_tm}
C {lab_pin.sym} 960 470 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 440 0 0 {name=CM1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l55 lab=mp}
C {lab_pin.sym} 1280 470 0 1 {name=l56 lab=vss}
T {latch output, 40 um} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 440 0 0 {name=CM2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 410 0 1 {name=l57 lab=mn}
C {lab_pin.sym} 1600 470 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=CM3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l59 lab=mt}
C {lab_pin.sym} 0 690 0 1 {name=l60 lab=vss}
T {inside the latch} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 660 0 0 {name=CM4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l61 lab=mh}
C {lab_pin.sym} 320 690 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 660 0 0 {name=CM5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l63 lab=mc}
C {lab_pin.sym} 640 690 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 960 660 0 0 {name=RS1 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 630 0 1 {name=l65 lab=vcc}
C {lab_pin.sym} 960 690 0 1 {name=l66 lab=qp}
T {300 mV swing at 1 mA} 1000 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 660 0 0 {name=RS2 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 630 0 1 {name=l67 lab=vcc}
C {lab_pin.sym} 1280 690 0 1 {name=l68 lab=qn}
C {sg13g2_pr/npn13G2.sym} 1600 660 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 630 0 1 {name=l69 lab=qn}
C {lab_pin.sym} 1580 660 0 0 {name=l70 lab=mp}
C {lab_pin.sym} 1620 690 0 1 {name=l71 lab=st}
C {lab_pin.sym} 1620 660 0 1 {name=l72 lab=vss}
T {slave tracks while clkp is high} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 880 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 850 0 1 {name=l73 lab=qp}
C {lab_pin.sym} -20 880 0 0 {name=l74 lab=mn}
C {lab_pin.sym} 20 910 0 1 {name=l75 lab=st}
C {lab_pin.sym} 20 880 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 880 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 850 0 1 {name=l77 lab=qn}
C {lab_pin.sym} 300 880 0 0 {name=l78 lab=qp}
C {lab_pin.sym} 340 910 0 1 {name=l79 lab=sh}
C {lab_pin.sym} 340 880 0 1 {name=l80 lab=vss}
T {hold pair} 360 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 880 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 850 0 1 {name=l81 lab=qp}
C {lab_pin.sym} 620 880 0 0 {name=l82 lab=qn}
C {lab_pin.sym} 660 910 0 1 {name=l83 lab=sh}
C {lab_pin.sym} 660 880 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 880 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 850 0 1 {name=l85 lab=st}
C {lab_pin.sym} 940 880 0 0 {name=l86 lab=ckp}
C {lab_pin.sym} 980 910 0 1 {name=l87 lab=sc}
C {lab_pin.sym} 980 880 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 880 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 850 0 1 {name=l89 lab=sh}
C {lab_pin.sym} 1260 880 0 0 {name=l90 lab=ckn}
C {lab_pin.sym} 1300 910 0 1 {name=l91 lab=sc}
C {lab_pin.sym} 1300 880 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 880 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 850 0 1 {name=l93 lab=sc}
C {lab_pin.sym} 1580 880 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1620 910 0 1 {name=l95 lab=te_ts}
C {lab_pin.sym} 1620 880 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RTS w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l97 lab=te_ts}
C {lab_pin.sym} 0 1130 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1100 0 0 {name=CS1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l99 lab=qp}
C {lab_pin.sym} 320 1130 0 1 {name=l100 lab=vss}
T {latch output, 40 um} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1100 0 0 {name=CS2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l101 lab=qn}
C {lab_pin.sym} 640 1130 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1100 0 0 {name=CS3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1070 0 1 {name=l103 lab=st}
C {lab_pin.sym} 960 1130 0 1 {name=l104 lab=vss}
T {inside the latch} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1100 0 0 {name=CS4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l105 lab=sh}
C {lab_pin.sym} 1280 1130 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1100 0 0 {name=CS5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 1 {name=l107 lab=sc}
C {lab_pin.sym} 1600 1130 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=CE1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=l109 lab=ckp}
C {lab_pin.sym} 0 1350 0 1 {name=l110 lab=vss}
T {to four clock bases, 60 um} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1320 0 0 {name=CE2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=l111 lab=ckn}
C {lab_pin.sym} 320 1350 0 1 {name=l112 lab=vss}
