v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -760 0 0 {name=p1 lab=u1p}
C {ipin.sym} -600 -720 0 0 {name=p2 lab=u1n}
C {ipin.sym} -600 -680 0 0 {name=p3 lab=u2p}
C {ipin.sym} -600 -640 0 0 {name=p4 lab=u2n}
C {ipin.sym} -600 -600 0 0 {name=p5 lab=u3p}
C {ipin.sym} -600 -560 0 0 {name=p6 lab=u3n}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=hold}
C {opin.sym} -600 -480 0 0 {name=p8 lab=intp}
C {opin.sym} -600 -440 0 0 {name=p9 lab=intn}
C {iopin.sym} -600 -400 0 0 {name=p10 lab=vcc}
C {iopin.sym} -600 -360 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p12 lab=vss}
C {iopin.sym} -600 -280 0 0 {name=p13 lab=vbn}
T {U1, U3 high: intp falls, control down, clock earlier. U2 high: intn falls, control up.} -600 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=u1p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=f1p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {switch bases one Vbe down so the collectors can sit at the integrator} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=Q1t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=f1p}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=f1p_e}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R1t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=f1p_e}
C {lab_pin.sym} 560 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=u1n}
C {lab_pin.sym} 860 30 0 1 {name=l13 lab=f1n}
C {lab_pin.sym} 860 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=Q2t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -30 0 1 {name=l15 lab=f1n}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1140 30 0 1 {name=l17 lab=f1n_e}
C {lab_pin.sym} 1140 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l19 lab=f1n_e}
C {lab_pin.sym} 1400 30 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=u2p}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=f2p}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 200 0 0 {name=Q3t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 170 0 1 {name=l25 lab=f2p}
C {lab_pin.sym} 260 200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 300 230 0 1 {name=l27 lab=f2p_e}
C {lab_pin.sym} 300 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=R3t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 170 0 1 {name=l29 lab=f2p_e}
C {lab_pin.sym} 560 230 0 1 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 170 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=u2n}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=f2n}
C {lab_pin.sym} 860 200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 200 0 0 {name=Q4t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 170 0 1 {name=l35 lab=f2n}
C {lab_pin.sym} 1100 200 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1140 230 0 1 {name=l37 lab=f2n_e}
C {lab_pin.sym} 1140 200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R4t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l39 lab=f2n_e}
C {lab_pin.sym} 1400 230 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=u3p}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=f3p}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 400 0 0 {name=Q5t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 370 0 1 {name=l45 lab=f3p}
C {lab_pin.sym} 260 400 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 300 430 0 1 {name=l47 lab=f3p_e}
C {lab_pin.sym} 300 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 560 400 0 0 {name=R5t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 370 0 1 {name=l49 lab=f3p_e}
C {lab_pin.sym} 560 430 0 1 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 370 0 1 {name=l51 lab=vcc}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=u3n}
C {lab_pin.sym} 860 430 0 1 {name=l53 lab=f3n}
C {lab_pin.sym} 860 400 0 1 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 400 0 0 {name=Q6t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 370 0 1 {name=l55 lab=f3n}
C {lab_pin.sym} 1100 400 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1140 430 0 1 {name=l57 lab=f3n_e}
C {lab_pin.sym} 1140 400 0 1 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=R6t w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 1 {name=l59 lab=f3n_e}
C {lab_pin.sym} 1400 430 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=intp}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=f1p}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=s1}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=vss}
T {U1 into intp, else dump} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 600 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 570 0 1 {name=l65 lab=vcc}
C {lab_pin.sym} 260 600 0 0 {name=l66 lab=f1n}
C {lab_pin.sym} 300 630 0 1 {name=l67 lab=s1}
C {lab_pin.sym} 300 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 600 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 570 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 540 600 0 0 {name=l70 lab=hold_hi}
C {lab_pin.sym} 580 630 0 1 {name=l71 lab=s1}
C {lab_pin.sym} 580 600 0 1 {name=l72 lab=vss}
T {hold takes the tail to the dump} 600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 600 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 570 0 1 {name=l73 lab=s1}
C {lab_pin.sym} 820 600 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 860 630 0 1 {name=l75 lab=s1_e}
C {lab_pin.sym} 860 600 0 1 {name=l76 lab=vss}
T {unit I, 250 uA (Nx=1, rppd 0.5u x 0.65u)} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 600 0 0 {name=R10 w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 570 0 1 {name=l77 lab=s1_e}
C {lab_pin.sym} 1120 630 0 1 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 570 0 1 {name=l79 lab=intn}
C {lab_pin.sym} 1380 600 0 0 {name=l80 lab=f2p}
C {lab_pin.sym} 1420 630 0 1 {name=l81 lab=s2a}
C {lab_pin.sym} 1420 600 0 1 {name=l82 lab=vss}
T {U2 into intn, two copies of the unit switch} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 1 {name=l83 lab=vcc}
C {lab_pin.sym} -20 800 0 0 {name=l84 lab=f2n}
C {lab_pin.sym} 20 830 0 1 {name=l85 lab=s2a}
C {lab_pin.sym} 20 800 0 1 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 800 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 770 0 1 {name=l87 lab=vcc}
C {lab_pin.sym} 260 800 0 0 {name=l88 lab=hold_hi}
C {lab_pin.sym} 300 830 0 1 {name=l89 lab=s2a}
C {lab_pin.sym} 300 800 0 1 {name=l90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 800 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 770 0 1 {name=l91 lab=s2a}
C {lab_pin.sym} 540 800 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 580 830 0 1 {name=l93 lab=s2a_e}
C {lab_pin.sym} 580 800 0 1 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=R14 w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 1 {name=l95 lab=s2a_e}
C {lab_pin.sym} 840 830 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 800 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 770 0 1 {name=l97 lab=intn}
C {lab_pin.sym} 1100 800 0 0 {name=l98 lab=f2p}
C {lab_pin.sym} 1140 830 0 1 {name=l99 lab=s2b}
C {lab_pin.sym} 1140 800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 770 0 1 {name=l101 lab=vcc}
C {lab_pin.sym} 1380 800 0 0 {name=l102 lab=f2n}
C {lab_pin.sym} 1420 830 0 1 {name=l103 lab=s2b}
C {lab_pin.sym} 1420 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 1 {name=l105 lab=vcc}
C {lab_pin.sym} -20 1000 0 0 {name=l106 lab=hold_hi}
C {lab_pin.sym} 20 1030 0 1 {name=l107 lab=s2b}
C {lab_pin.sym} 20 1000 0 1 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 1000 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 970 0 1 {name=l109 lab=s2b}
C {lab_pin.sym} 260 1000 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 300 1030 0 1 {name=l111 lab=s2b_e}
C {lab_pin.sym} 300 1000 0 1 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 560 1000 0 0 {name=R24 w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 970 0 1 {name=l113 lab=s2b_e}
C {lab_pin.sym} 560 1030 0 1 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 1000 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 970 0 1 {name=l115 lab=intp}
C {lab_pin.sym} 820 1000 0 0 {name=l116 lab=f3p}
C {lab_pin.sym} 860 1030 0 1 {name=l117 lab=s3}
C {lab_pin.sym} 860 1000 0 1 {name=l118 lab=vss}
T {U3 into intp} 880 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 1000 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 970 0 1 {name=l119 lab=vcc}
C {lab_pin.sym} 1100 1000 0 0 {name=l120 lab=f3n}
C {lab_pin.sym} 1140 1030 0 1 {name=l121 lab=s3}
C {lab_pin.sym} 1140 1000 0 1 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1000 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 970 0 1 {name=l123 lab=vcc}
C {lab_pin.sym} 1380 1000 0 0 {name=l124 lab=hold_hi}
C {lab_pin.sym} 1420 1030 0 1 {name=l125 lab=s3}
C {lab_pin.sym} 1420 1000 0 1 {name=l126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 1 {name=l127 lab=s3}
C {lab_pin.sym} -20 1200 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 20 1230 0 1 {name=l129 lab=s3_e}
C {lab_pin.sym} 20 1200 0 1 {name=l130 lab=vss}
C {sg13g2_pr/rppd.sym} 280 1200 0 0 {name=R19 w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1170 0 1 {name=l131 lab=s3_e}
C {lab_pin.sym} 280 1230 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=M1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l134 lab=hold}
C {lab_pin.sym} 580 1230 0 1 {name=l135 lab=holdb}
C {lab_pin.sym} 580 1200 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l137 lab=holdb}
C {lab_pin.sym} 820 1200 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 860 1230 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1200 0 0 {name=M3 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l141 lab=hold_hi}
C {lab_pin.sym} 1100 1200 0 0 {name=l142 lab=holdb}
C {lab_pin.sym} 1140 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1140 1200 0 1 {name=l144 lab=vss}
T {hold low: pulls hold_hi near vss} 1160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 1200 0 0 {name=R20 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1170 0 1 {name=l145 lab=vcc}
C {lab_pin.sym} 1400 1230 0 1 {name=l146 lab=hold_hi}
T {about 100 k, 25 uA while running} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l147 lab=f1p}
C {lab_pin.sym} 0 1430 0 1 {name=l148 lab=vss}
T {follower to switch} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 1400 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l149 lab=f1n}
C {lab_pin.sym} 280 1430 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 1400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 1370 0 1 {name=l151 lab=f2p}
C {lab_pin.sym} 560 1430 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1400 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 1370 0 1 {name=l153 lab=f2n}
C {lab_pin.sym} 840 1430 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 1400 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l155 lab=f3p}
C {lab_pin.sym} 1120 1430 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1400 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 1 {name=l157 lab=f3n}
C {lab_pin.sym} 1400 1430 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l159 lab=s1}
C {lab_pin.sym} 0 1630 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 1600 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l161 lab=s2a}
C {lab_pin.sym} 280 1630 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 1600 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 1570 0 1 {name=l163 lab=s2b}
C {lab_pin.sym} 560 1630 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1600 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 1570 0 1 {name=l165 lab=s3}
C {lab_pin.sym} 840 1630 0 1 {name=l166 lab=vss}
