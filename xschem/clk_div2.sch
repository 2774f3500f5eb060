v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=ckn}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=rst}
C {opin.sym} -400 -240 0 0 {name=p4 lab=qp}
C {opin.sym} -400 -300 0 0 {name=p5 lab=qn}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
C {iopin.sym} -400 -480 0 0 {name=p8 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckep}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clock follower} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=2e-6 l=1.273e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=ckep}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=cklp}
T {200 ohm drops the clock 0.1 V below the reset level} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=cklp}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=cklp_e}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=cklp_e}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=cklp}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=ckn}
C {lab_pin.sym} 1520 30 0 1 {name=l17 lab=cken}
C {lab_pin.sym} 1520 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R3 w=2e-6 l=1.273e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l19 lab=cken}
C {lab_pin.sym} 1800 30 0 1 {name=l20 lab=ckln}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=ckln}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=ckln_e}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l25 lab=ckln_e}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l27 lab=ckln}
C {lab_pin.sym} 300 230 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=rstl}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
T {reset follower, a full unit so the release edge is sharp} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=rstl}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=rstl_e}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R5 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l37 lab=rstl_e}
C {lab_pin.sym} 1200 230 0 1 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 170 0 1 {name=l39 lab=mt}
C {lab_pin.sym} 1480 200 0 0 {name=l40 lab=ckln}
C {lab_pin.sym} 1520 230 0 1 {name=l41 lab=mc}
C {lab_pin.sym} 1520 200 0 1 {name=l42 lab=vss}
T {1 mA latch} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 1 {name=l43 lab=mh}
C {lab_pin.sym} 1780 200 0 0 {name=l44 lab=cklp}
C {lab_pin.sym} 1820 230 0 1 {name=l45 lab=mc}
C {lab_pin.sym} 1820 200 0 1 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 170 0 1 {name=l47 lab=mn}
C {lab_pin.sym} 2080 200 0 0 {name=l48 lab=rstl}
C {lab_pin.sym} 2120 230 0 1 {name=l49 lab=mc}
C {lab_pin.sym} 2120 200 0 1 {name=l50 lab=vss}
T {reset takes the whole tail above the clock level} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=mc}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l53 lab=mc_e}
C {lab_pin.sym} 20 400 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R6 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l55 lab=mc_e}
C {lab_pin.sym} 300 430 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=mn}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=qn}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=mt}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=mp}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=qp}
C {lab_pin.sym} 920 430 0 1 {name=l63 lab=mt}
C {lab_pin.sym} 920 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=mn}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=mp}
C {lab_pin.sym} 1220 430 0 1 {name=l67 lab=mh}
C {lab_pin.sym} 1220 400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=mp}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=mn}
C {lab_pin.sym} 1520 430 0 1 {name=l71 lab=mh}
C {lab_pin.sym} 1520 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R7 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 1800 430 0 1 {name=l74 lab=mp}
T {300 ohm} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=R8 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 1 {name=l75 lab=vcc}
C {lab_pin.sym} 2100 430 0 1 {name=l76 lab=mn}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CP3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l77 lab=mp}
C {lab_pin.sym} 0 630 0 1 {name=l78 lab=vss}
T {output and feedback wire} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CP4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l79 lab=mn}
C {lab_pin.sym} 300 630 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CP5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l81 lab=mt}
C {lab_pin.sym} 600 630 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CP6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l83 lab=mh}
C {lab_pin.sym} 900 630 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=st}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=cklp}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=sc}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vss}
T {1 mA latch} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 570 0 1 {name=l89 lab=sh}
C {lab_pin.sym} 1480 600 0 0 {name=l90 lab=ckln}
C {lab_pin.sym} 1520 630 0 1 {name=l91 lab=sc}
C {lab_pin.sym} 1520 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1820 570 0 1 {name=l93 lab=sc}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1820 630 0 1 {name=l95 lab=sc_e}
C {lab_pin.sym} 1820 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=R9 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 1 {name=l97 lab=sc_e}
C {lab_pin.sym} 2100 630 0 1 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 1 {name=l99 lab=qn}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=mp}
C {lab_pin.sym} 20 830 0 1 {name=l101 lab=st}
C {lab_pin.sym} 20 800 0 1 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 800 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 770 0 1 {name=l103 lab=qp}
C {lab_pin.sym} 280 800 0 0 {name=l104 lab=mn}
C {lab_pin.sym} 320 830 0 1 {name=l105 lab=st}
C {lab_pin.sym} 320 800 0 1 {name=l106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 1 {name=l107 lab=qn}
C {lab_pin.sym} 580 800 0 0 {name=l108 lab=qp}
C {lab_pin.sym} 620 830 0 1 {name=l109 lab=sh}
C {lab_pin.sym} 620 800 0 1 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 800 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 770 0 1 {name=l111 lab=qp}
C {lab_pin.sym} 880 800 0 0 {name=l112 lab=qn}
C {lab_pin.sym} 920 830 0 1 {name=l113 lab=sh}
C {lab_pin.sym} 920 800 0 1 {name=l114 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R10 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l115 lab=vcc}
C {lab_pin.sym} 1200 830 0 1 {name=l116 lab=qp}
T {300 ohm} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=R11 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 1 {name=l117 lab=vcc}
C {lab_pin.sym} 1500 830 0 1 {name=l118 lab=qn}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=CP7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l119 lab=qp}
C {lab_pin.sym} 1800 830 0 1 {name=l120 lab=vss}
T {output and feedback wire} 1840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 800 0 0 {name=CP8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l121 lab=qn}
C {lab_pin.sym} 2100 830 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CP9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l123 lab=st}
C {lab_pin.sym} 0 1030 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=CP10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l125 lab=sh}
C {lab_pin.sym} 300 1030 0 1 {name=l126 lab=vss}
