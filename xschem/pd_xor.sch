v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -80 -60 0 0 {name=p_ap lab=ap}
C {ipin.sym} 160 -60 0 0 {name=p_an lab=an}
C {ipin.sym} 520 -440 0 0 {name=p_bp lab=bp}
C {ipin.sym} 520 -470 0 0 {name=p_bn lab=bn}
C {opin.sym} 1260 -370 0 0 {name=p_yp lab=yp}
C {opin.sym} 1260 -340 0 0 {name=p_yn lab=yn}
C {iopin.sym} -140 -520 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} -140 320 0 0 {name=p_vss lab=vss}
C {iopin.sym} -140 240 0 0 {name=p_vbn lab=vbn}
N -140 -520 1300 -520 {}
N -140 320 1300 320 {}
T {Input a enters the lower level through followers, b the upper level} -120 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=Q1t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 20 150 0 0 {name=R1t w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -80 -60 -20 -60 {}
N 20 -90 20 -520 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=vbn}
N 20 90 20 120 {}
C {lab_wire.sym} 20 90 0 0 {name=l4 lab=alp_e}
N 20 180 20 320 {}
C {sg13g2_pr/cap_cpara.sym} 80 30 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 80 60 0 1 {name=l5 lab=vss}
N 20 0 80 0 {}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=alp}
C {sg13g2_pr/npn13G2.sym} 240 -60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 260 -60 0 1 {name=l7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 60 0 0 {name=Q2t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 260 150 0 0 {name=R2t w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 160 -60 220 -60 {}
N 260 -90 260 -520 {}
N 260 -30 260 0 {}
N 260 0 260 30 {}
C {lab_pin.sym} 220 60 0 0 {name=l9 lab=vbn}
N 260 90 260 120 {}
C {lab_wire.sym} 260 90 0 0 {name=l10 lab=aln_e}
N 260 180 260 320 {}
C {sg13g2_pr/cap_cpara.sym} 320 30 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l11 lab=vss}
N 260 0 320 0 {}
C {lab_pin.sym} 260 0 0 1 {name=l12 lab=aln}
T {a shifted down one Vbe} -120 220 0 0 0.2 0.2 {}
T {Nx=2 followers and lower pair each take VT ln 2} -120 240 0 0 0.2 0.2 {}
T {off a Vbe, so the tail keeps 0.3 V of Vce at slow_cold} -120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 -430 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 -430 0 0 {name=R2 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 660 -520 660 -460 {}
N 760 -520 760 -460 {}
T {294 ohm, 1 mA tail gives 0.29 V a side} 800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 -260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -260 0 1 {name=l13 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 -260 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -260 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 -260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 -260 0 1 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 -260 0 1 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -260 0 0 {name=l16 lab=vss}
N 660 -400 660 -370 {}
N 660 -370 660 -290 {}
N 660 -370 1100 -370 {}
N 1100 -370 1100 -290 {}
N 760 -400 760 -340 {}
N 760 -340 760 -290 {}
N 760 -340 1000 -340 {}
N 1000 -340 1000 -290 {}
N 1100 -370 1180 -370 {}
N 1180 -370 1260 -370 {}
N 1000 -340 1220 -340 {}
N 1220 -340 1260 -340 {}
C {sg13g2_pr/cap_cpara.sym} 1180 -300 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1180 -270 0 1 {name=l17 lab=vss}
N 1180 -370 1180 -330 {}
C {sg13g2_pr/cap_cpara.sym} 1220 -280 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 1 {name=l18 lab=vss}
N 1220 -340 1220 -310 {}
T {collectors and loads, about 6 fF} 1150 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -260 0 0 {name=l19 lab=bp}
C {lab_pin.sym} 960 -260 0 0 {name=l20 lab=bp}
C {lab_pin.sym} 800 -260 0 1 {name=l21 lab=bn}
C {lab_pin.sym} 1140 -260 0 1 {name=l22 lab=bn}
C {lab_pin.sym} 520 -440 0 1 {name=l23 lab=bp}
C {lab_pin.sym} 520 -470 0 1 {name=l24 lab=bn}
T {a high: y = not b} 600 -190 0 0 0.2 0.2 {}
T {a low: y = b} 960 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 690 -120 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 710 -120 0 1 {name=l25 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1070 -120 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1050 -120 0 0 {name=l26 lab=vss}
N 660 -230 660 -200 {}
N 620 -200 660 -200 {}
N 660 -200 710 -200 {}
N 710 -200 760 -200 {}
N 760 -200 760 -230 {}
N 710 -200 710 -150 {}
C {lab_wire.sym} 710 -200 0 0 {name=l27 lab=xa}
N 1000 -230 1000 -200 {}
N 1000 -200 1050 -200 {}
N 1050 -200 1100 -200 {}
N 1100 -200 1100 -230 {}
N 1100 -200 1140 -200 {}
N 1050 -200 1050 -150 {}
C {lab_wire.sym} 1050 -200 0 0 {name=l28 lab=xb}
C {sg13g2_pr/cap_cpara.sym} 620 -170 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 -140 0 1 {name=l29 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 -170 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 -140 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 670 -120 0 0 {name=l31 lab=alp}
C {lab_pin.sym} 1090 -120 0 1 {name=l32 lab=aln}
T {lower pair} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 860 20 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 880 20 0 1 {name=l33 lab=vss}
C {sg13g2_pr/rppd.sym} 880 110 0 0 {name=R9 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 710 -90 710 -60 {}
N 710 -60 880 -60 {}
N 880 -60 960 -60 {}
N 960 -60 1050 -60 {}
N 1050 -60 1050 -90 {}
N 880 -60 880 -10 {}
C {lab_wire.sym} 880 -60 0 0 {name=l34 lab=tail}
C {sg13g2_pr/cap_cpara.sym} 960 -30 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 840 20 0 0 {name=l36 lab=vbn}
N 880 50 880 80 {}
C {lab_wire.sym} 880 50 0 0 {name=l37 lab=tail_e}
N 880 140 880 320 {}
T {two units, 1 mA} 910 40 0 0 0.2 0.2 {}
