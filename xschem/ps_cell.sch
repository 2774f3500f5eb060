v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -180 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=ctlp}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=ctln}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=kickp}
C {ipin.sym} -400 -480 0 0 {name=p8 lab=kickn}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -600 0 0 {name=p10 lab=vss}
C {iopin.sym} -400 -660 0 0 {name=p11 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=m1n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=t1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {slow path buffer, 0.5 mA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=m1p}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=t1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=t1_e}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=t1_e}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 1200 30 0 1 {name=l16 lab=m1p}
T {600 ohm} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 1500 30 0 1 {name=l18 lab=m1n}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l19 lab=m1p}
C {lab_pin.sym} 1800 30 0 1 {name=l20 lab=vss}
T {buffer output wire} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l21 lab=m1n}
C {lab_pin.sym} 2100 30 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l23 lab=m1p}
C {lab_pin.sym} 0 230 0 1 {name=l24 lab=vcc}
T {sets the slow path delay} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l25 lab=m1n}
C {lab_pin.sym} 300 230 0 1 {name=l26 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 1 {name=l27 lab=m2n}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=m1p}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=t2}
C {lab_pin.sym} 620 200 0 1 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 170 0 1 {name=l31 lab=m2p}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=m1n}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=t2}
C {lab_pin.sym} 920 200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l35 lab=t2}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=t2_e}
C {lab_pin.sym} 1220 200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R4 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l39 lab=t2_e}
C {lab_pin.sym} 1500 230 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R5 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 1800 230 0 1 {name=l42 lab=m2p}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=R6 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 2100 230 0 1 {name=l44 lab=m2n}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CP3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l45 lab=m2p}
C {lab_pin.sym} 0 430 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=CP4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l47 lab=m2n}
C {lab_pin.sym} 300 430 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C3 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l49 lab=m2p}
C {lab_pin.sym} 600 430 0 1 {name=l50 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C4 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l51 lab=m2n}
C {lab_pin.sym} 900 430 0 1 {name=l52 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 1 {name=l53 lab=m3n}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=m2p}
C {lab_pin.sym} 1220 430 0 1 {name=l55 lab=t3}
C {lab_pin.sym} 1220 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 370 0 1 {name=l57 lab=m3p}
C {lab_pin.sym} 1480 400 0 0 {name=l58 lab=m2n}
C {lab_pin.sym} 1520 430 0 1 {name=l59 lab=t3}
C {lab_pin.sym} 1520 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 370 0 1 {name=l61 lab=t3}
C {lab_pin.sym} 1780 400 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1820 430 0 1 {name=l63 lab=t3_e}
C {lab_pin.sym} 1820 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=R7 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 1 {name=l65 lab=t3_e}
C {lab_pin.sym} 2100 430 0 1 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R8 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l67 lab=vcc}
C {lab_pin.sym} 0 630 0 1 {name=l68 lab=m3p}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R9 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 300 630 0 1 {name=l70 lab=m3n}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CP5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l71 lab=m3p}
C {lab_pin.sym} 600 630 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CP6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l73 lab=m3n}
C {lab_pin.sym} 900 630 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C5 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l75 lab=m3p}
C {lab_pin.sym} 1200 630 0 1 {name=l76 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C6 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l77 lab=m3n}
C {lab_pin.sym} 1500 630 0 1 {name=l78 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 570 0 1 {name=l79 lab=bn}
C {lab_pin.sym} 1780 600 0 0 {name=l80 lab=inp}
C {lab_pin.sym} 1820 630 0 1 {name=l81 lab=ef}
C {lab_pin.sym} 1820 600 0 1 {name=l82 lab=vss}
T {fast pair} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 600 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 570 0 1 {name=l83 lab=bp}
C {lab_pin.sym} 2080 600 0 0 {name=l84 lab=inn}
C {lab_pin.sym} 2120 630 0 1 {name=l85 lab=ef}
C {lab_pin.sym} 2120 600 0 1 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 1 {name=l87 lab=bn}
C {lab_pin.sym} -20 800 0 0 {name=l88 lab=m3p}
C {lab_pin.sym} 20 830 0 1 {name=l89 lab=es}
C {lab_pin.sym} 20 800 0 1 {name=l90 lab=vss}
T {slow pair} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 800 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 770 0 1 {name=l91 lab=bp}
C {lab_pin.sym} 280 800 0 0 {name=l92 lab=m3n}
C {lab_pin.sym} 320 830 0 1 {name=l93 lab=es}
C {lab_pin.sym} 320 800 0 1 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R10 w=1e-6 l=1.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 1 {name=l95 lab=vcc}
C {lab_pin.sym} 600 830 0 1 {name=l96 lab=bp}
T {450 ohm} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=R11 w=1e-6 l=1.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 1 {name=l97 lab=vcc}
C {lab_pin.sym} 900 830 0 1 {name=l98 lab=bn}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CP7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l99 lab=bp}
C {lab_pin.sym} 1200 830 0 1 {name=l100 lab=vss}
T {two pairs and the output buffer} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 800 0 0 {name=CP8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l101 lab=bn}
C {lab_pin.sym} 1500 830 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=CP9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l103 lab=ef}
C {lab_pin.sym} 1800 830 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 800 0 0 {name=CP10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l105 lab=es}
C {lab_pin.sym} 2100 830 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M1 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l107 lab=ef}
C {lab_pin.sym} -20 1000 0 0 {name=l108 lab=ctln}
C {lab_pin.sym} 20 1030 0 1 {name=l109 lab=st}
C {lab_pin.sym} 20 1000 0 1 {name=l110 lab=vss}
T {MOS pair, so the control draws no DC current} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M2 l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l111 lab=es}
C {lab_pin.sym} 280 1000 0 0 {name=l112 lab=ctlp}
C {lab_pin.sym} 320 1030 0 1 {name=l113 lab=st}
C {lab_pin.sym} 320 1000 0 1 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 970 0 1 {name=l115 lab=st}
C {lab_pin.sym} 580 1000 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 620 1030 0 1 {name=l117 lab=st_e}
C {lab_pin.sym} 620 1000 0 1 {name=l118 lab=vss}
T {steered tail 1 mA} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=R12 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 1 {name=l119 lab=st_e}
C {lab_pin.sym} 900 1030 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=CP11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l121 lab=st}
C {lab_pin.sym} 1200 1030 0 1 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1000 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 970 0 1 {name=l123 lab=vcc}
C {lab_pin.sym} 1480 1000 0 0 {name=l124 lab=kickp}
C {lab_pin.sym} 1520 1030 0 1 {name=l125 lab=kp}
C {lab_pin.sym} 1520 1000 0 1 {name=l126 lab=vss}
T {kick inputs one Vbe down} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=R13 w=0.5e-6 l=14.324e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 1 {name=l127 lab=kp}
C {lab_pin.sym} 1800 1030 0 1 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1000 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 970 0 1 {name=l129 lab=vcc}
C {lab_pin.sym} 2080 1000 0 0 {name=l130 lab=kickn}
C {lab_pin.sym} 2120 1030 0 1 {name=l131 lab=kn}
C {lab_pin.sym} 2120 1000 0 1 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R14 w=0.5e-6 l=14.324e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l133 lab=kn}
C {lab_pin.sym} 0 1230 0 1 {name=l134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1170 0 1 {name=l135 lab=es}
C {lab_pin.sym} 280 1200 0 0 {name=l136 lab=kp}
C {lab_pin.sym} 320 1230 0 1 {name=l137 lab=tk}
C {lab_pin.sym} 320 1200 0 1 {name=l138 lab=vss}
T {an active kick adds its current to the slow pair} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1170 0 1 {name=l139 lab=vcc}
C {lab_pin.sym} 580 1200 0 0 {name=l140 lab=kn}
C {lab_pin.sym} 620 1230 0 1 {name=l141 lab=tk}
C {lab_pin.sym} 620 1200 0 1 {name=l142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1200 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1170 0 1 {name=l143 lab=tk}
C {lab_pin.sym} 880 1200 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 920 1230 0 1 {name=l145 lab=tk_e}
C {lab_pin.sym} 920 1200 0 1 {name=l146 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R15 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l147 lab=tk_e}
C {lab_pin.sym} 1200 1230 0 1 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1200 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1170 0 1 {name=l149 lab=an}
C {lab_pin.sym} 1480 1200 0 0 {name=l150 lab=bp}
C {lab_pin.sym} 1520 1230 0 1 {name=l151 lab=ta}
C {lab_pin.sym} 1520 1200 0 1 {name=l152 lab=vss}
T {preamplifier, the blend swing falls near 0.1 V at the centre} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1200 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1170 0 1 {name=l153 lab=ap}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 lab=bn}
C {lab_pin.sym} 1820 1230 0 1 {name=l155 lab=ta}
C {lab_pin.sym} 1820 1200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1200 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2120 1170 0 1 {name=l157 lab=ta}
C {lab_pin.sym} 2080 1200 0 0 {name=l158 lab=vbn}
C {lab_pin.sym} 2120 1230 0 1 {name=l159 lab=ta_e}
C {lab_pin.sym} 2120 1200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R16 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l161 lab=ta_e}
C {lab_pin.sym} 0 1430 0 1 {name=l162 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1400 0 0 {name=R17 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1370 0 1 {name=l163 lab=vcc}
C {lab_pin.sym} 300 1430 0 1 {name=l164 lab=ap}
T {300 ohm} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=R18 w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 1 {name=l165 lab=vcc}
C {lab_pin.sym} 600 1430 0 1 {name=l166 lab=an}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=CP12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 1 {name=l167 lab=ap}
C {lab_pin.sym} 900 1430 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CP13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l169 lab=an}
C {lab_pin.sym} 1200 1430 0 1 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1400 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1370 0 1 {name=l171 lab=outn}
C {lab_pin.sym} 1480 1400 0 0 {name=l172 lab=ap}
C {lab_pin.sym} 1520 1430 0 1 {name=l173 lab=to}
C {lab_pin.sym} 1520 1400 0 1 {name=l174 lab=vss}
T {output buffer} 1540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1400 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1370 0 1 {name=l175 lab=outp}
C {lab_pin.sym} 1780 1400 0 0 {name=l176 lab=an}
C {lab_pin.sym} 1820 1430 0 1 {name=l177 lab=to}
C {lab_pin.sym} 1820 1400 0 1 {name=l178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1400 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2120 1370 0 1 {name=l179 lab=to}
C {lab_pin.sym} 2080 1400 0 0 {name=l180 lab=vbn}
C {lab_pin.sym} 2120 1430 0 1 {name=l181 lab=to_e}
C {lab_pin.sym} 2120 1400 0 1 {name=l182 lab=vss}
T {1.5 mA} 2140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R19 w=3e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l183 lab=to_e}
C {lab_pin.sym} 0 1630 0 1 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1600 0 0 {name=R20 w=2e-6 l=1.273e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1570 0 1 {name=l185 lab=vcc}
C {lab_pin.sym} 300 1630 0 1 {name=l186 lab=outp}
T {200 ohm for 300 mV} 340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=R21 w=2e-6 l=1.273e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 1 {name=l187 lab=vcc}
C {lab_pin.sym} 600 1630 0 1 {name=l188 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=CP14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1570 0 1 {name=l189 lab=outp}
C {lab_pin.sym} 900 1630 0 1 {name=l190 lab=vss}
T {collector wire} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=CP15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l191 lab=outn}
C {lab_pin.sym} 1200 1630 0 1 {name=l192 lab=vss}
