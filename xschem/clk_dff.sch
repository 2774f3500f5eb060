v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ckn}
C {opin.sym} -400 -300 0 0 {name=p5 lab=qp}
C {opin.sym} -400 -360 0 0 {name=p6 lab=qn}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -480 0 0 {name=p8 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=cklp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clock follower} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=cklp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=cklp_e}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=cklp_e}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=cklp}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=ckln}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=ckln}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=ckln_e}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l21 lab=ckln_e}
C {lab_pin.sym} 1800 30 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l23 lab=ckln}
C {lab_pin.sym} 2100 30 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=mt}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ckln}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=mc}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {0.5 mA latch} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=mh}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=cklp}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=mc}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=mc}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=mc_e}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R3 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 1 {name=l37 lab=mc_e}
C {lab_pin.sym} 900 230 0 1 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l39 lab=mn}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=dp}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=mt}
C {lab_pin.sym} 1220 200 0 1 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 170 0 1 {name=l43 lab=mp}
C {lab_pin.sym} 1480 200 0 0 {name=l44 lab=dn}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=mt}
C {lab_pin.sym} 1520 200 0 1 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 1 {name=l47 lab=mn}
C {lab_pin.sym} 1780 200 0 0 {name=l48 lab=mp}
C {lab_pin.sym} 1820 230 0 1 {name=l49 lab=mh}
C {lab_pin.sym} 1820 200 0 1 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 170 0 1 {name=l51 lab=mp}
C {lab_pin.sym} 2080 200 0 0 {name=l52 lab=mn}
C {lab_pin.sym} 2120 230 0 1 {name=l53 lab=mh}
C {lab_pin.sym} 2120 200 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l55 lab=vcc}
C {lab_pin.sym} 0 430 0 1 {name=l56 lab=mp}
T {600 ohm} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R5 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l57 lab=vcc}
C {lab_pin.sym} 300 430 0 1 {name=l58 lab=mn}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CP3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l59 lab=mp}
C {lab_pin.sym} 600 430 0 1 {name=l60 lab=vss}
T {output and feedback wire} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=CP4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l61 lab=mn}
C {lab_pin.sym} 900 430 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CP5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l63 lab=mt}
C {lab_pin.sym} 1200 430 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=CP6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l65 lab=mh}
C {lab_pin.sym} 1500 430 0 1 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 370 0 1 {name=l67 lab=st}
C {lab_pin.sym} 1780 400 0 0 {name=l68 lab=cklp}
C {lab_pin.sym} 1820 430 0 1 {name=l69 lab=sc}
C {lab_pin.sym} 1820 400 0 1 {name=l70 lab=vss}
T {0.5 mA latch} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 400 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 370 0 1 {name=l71 lab=sh}
C {lab_pin.sym} 2080 400 0 0 {name=l72 lab=ckln}
C {lab_pin.sym} 2120 430 0 1 {name=l73 lab=sc}
C {lab_pin.sym} 2120 400 0 1 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l75 lab=sc}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l77 lab=sc_e}
C {lab_pin.sym} 20 600 0 1 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R6 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l79 lab=sc_e}
C {lab_pin.sym} 300 630 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=qn}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=mp}
C {lab_pin.sym} 620 630 0 1 {name=l83 lab=st}
C {lab_pin.sym} 620 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=qp}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=mn}
C {lab_pin.sym} 920 630 0 1 {name=l87 lab=st}
C {lab_pin.sym} 920 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 1 {name=l89 lab=qn}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=qp}
C {lab_pin.sym} 1220 630 0 1 {name=l91 lab=sh}
C {lab_pin.sym} 1220 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 570 0 1 {name=l93 lab=qp}
C {lab_pin.sym} 1480 600 0 0 {name=l94 lab=qn}
C {lab_pin.sym} 1520 630 0 1 {name=l95 lab=sh}
C {lab_pin.sym} 1520 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=R7 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l97 lab=vcc}
C {lab_pin.sym} 1800 630 0 1 {name=l98 lab=qp}
T {600 ohm} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=R8 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 1 {name=l99 lab=vcc}
C {lab_pin.sym} 2100 630 0 1 {name=l100 lab=qn}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CP7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l101 lab=qp}
C {lab_pin.sym} 0 830 0 1 {name=l102 lab=vss}
T {output and feedback wire} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CP8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l103 lab=qn}
C {lab_pin.sym} 300 830 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CP9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l105 lab=st}
C {lab_pin.sym} 600 830 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CP10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l107 lab=sh}
C {lab_pin.sym} 900 830 0 1 {name=l108 lab=vss}
