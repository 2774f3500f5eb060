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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=yn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ap}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {inputs at the CML level} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=yp}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=an}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=tail_e}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=vss}
T {two units, 1 mA} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R3 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l13 lab=tail_e}
C {lab_pin.sym} 840 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 1120 30 0 1 {name=l16 lab=yp}
T {294 ohm, 1 mA tail gives 0.29 V a side} 1160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 1400 30 0 1 {name=l18 lab=yn}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l19 lab=yp}
C {lab_pin.sym} 0 230 0 1 {name=l20 lab=vss}
T {collectors and loads, about 4 fF} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 200 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l21 lab=yn}
C {lab_pin.sym} 280 230 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 170 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 560 230 0 1 {name=l24 lab=vss}
