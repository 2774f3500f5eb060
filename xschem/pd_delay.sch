v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -760 0 0 {name=p1 lab=ap}
C {ipin.sym} -600 -720 0 0 {name=p2 lab=an}
C {opin.sym} -600 -680 0 0 {name=p3 lab=yp}
C {opin.sym} -600 -640 0 0 {name=p4 lab=yn}
C {iopin.sym} -600 -600 0 0 {name=p5 lab=vcc}
C {iopin.sym} -600 -560 0 0 {name=p6 lab=vss}
C {iopin.sym} -600 -520 0 0 {name=p7 lab=vbn}
T {Same path as a latch from clock to output: follower, lower pair, then a common-base device with its base at the high level} -600 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ap}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=alp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {as the latch clock follower} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=Q1t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=alp}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=alp_e}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R1t w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=alp_e}
C {lab_pin.sym} 560 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=an}
C {lab_pin.sym} 860 30 0 1 {name=l13 lab=aln}
C {lab_pin.sym} 860 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=Q2t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -30 0 1 {name=l15 lab=aln}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1140 30 0 1 {name=l17 lab=aln_e}
C {lab_pin.sym} 1140 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2t w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l19 lab=aln_e}
C {lab_pin.sym} 1400 30 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=xa}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=alp}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {as the clock pair} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 170 0 1 {name=l25 lab=xb}
C {lab_pin.sym} 260 200 0 0 {name=l26 lab=aln}
C {lab_pin.sym} 300 230 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 300 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 170 0 1 {name=l29 lab=yn}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=vcc}
C {lab_pin.sym} 580 230 0 1 {name=l31 lab=xa}
C {lab_pin.sym} 580 200 0 1 {name=l32 lab=vss}
T {stands in for the track device that is on} 600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 170 0 1 {name=l33 lab=yp}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=vcc}
C {lab_pin.sym} 860 230 0 1 {name=l35 lab=xb}
C {lab_pin.sym} 860 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1140 170 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1100 200 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1140 230 0 1 {name=l39 lab=tail_e}
C {lab_pin.sym} 1140 200 0 1 {name=l40 lab=vss}
T {two units, 1 mA} 1160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R9 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l41 lab=tail_e}
C {lab_pin.sym} 1400 230 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 0 430 0 1 {name=l44 lab=yp}
T {294 ohm, 1 mA tail gives 0.29 V a side} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 400 0 0 {name=R2 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 370 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 280 430 0 1 {name=l46 lab=yn}
C {sg13g2_pr/cap_cmim.sym} 560 400 0 0 {name=C8 model=cap_cmim w=4.25e-6 l=4.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 370 0 1 {name=l47 lab=yp}
C {lab_pin.sym} 560 430 0 1 {name=l48 lab=vss}
T {27 fF stands in for the fan-out of a latch output} 600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=C9 model=cap_cmim w=4.25e-6 l=4.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l49 lab=yn}
C {lab_pin.sym} 840 430 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l51 lab=yp}
C {lab_pin.sym} 1120 430 0 1 {name=l52 lab=vss}
T {as the latch outputs} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l53 lab=yn}
C {lab_pin.sym} 1400 430 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l55 lab=alp}
C {lab_pin.sym} 0 630 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l57 lab=aln}
C {lab_pin.sym} 280 630 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 570 0 1 {name=l59 lab=xa}
C {lab_pin.sym} 560 630 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l61 lab=xb}
C {lab_pin.sym} 840 630 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1120 630 0 1 {name=l64 lab=vss}
