v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 0 0 0 {name=p1 lab=ap}
C {ipin.sym} 380 0 0 1 {name=p2 lab=an}
C {opin.sym} 720 -100 0 0 {name=p3 lab=yp}
C {opin.sym} 560 -60 0 0 {name=p4 lab=yn}
C {iopin.sym} -160 -300 0 1 {name=p5 lab=vcc}
C {iopin.sym} -160 320 0 1 {name=p6 lab=vss}
C {iopin.sym} -40 150 0 1 {name=p7 lab=vbn}
N -160 -300 120 -300 {}
N 120 -300 280 -300 {}
N -160 320 200 320 {}
N 200 320 320 320 {}
N 320 320 500 320 {}
N 500 320 660 320 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=vss}
N -40 0 80 0 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=vss}
N 320 0 380 0 {}
T {inputs at the CML level} 60 -20 0 1 0.2 0.2 {}
N 120 30 120 80 {}
N 280 30 280 80 {}
N 120 80 200 80 {}
N 200 80 280 80 {}
N 200 80 200 100 {}
N 200 100 200 120 {}
C {lab_wire.sym} 200 80 0 0 {name=l3 lab=tail}
C {sg13g2_pr/npn13G2.sym} 180 150 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 200 150 0 1 {name=l4 lab=vss}
N -40 150 160 150 {}
T {two units, 1 mA} 60 170 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=R3 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 180 200 210 {}
C {lab_wire.sym} 200 210 0 0 {name=l5 lab=tail_e}
N 200 270 200 320 {}
T {two unit emitter resistors in parallel} 60 260 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 -200 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 280 -300 280 -230 {}
N 280 -170 280 -100 {}
N 280 -100 280 -30 {}
N 280 -100 660 -100 {}
N 660 -100 720 -100 {}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=R2 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 120 -300 120 -230 {}
N 120 -170 120 -60 {}
N 120 -60 120 -30 {}
N 120 -60 500 -60 {}
N 500 -60 560 -60 {}
T {294 ohm, 1 mA tail gives 0.29 V a side} 60 -210 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 -70 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
N 660 -40 660 320 {}
C {sg13g2_pr/cap_cpara.sym} 500 -30 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
N 500 0 500 320 {}
T {collectors and loads, about 4 fF} 700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 130 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
N 200 100 320 100 {}
N 320 160 320 320 {}
T {tail wire} 360 150 0 0 0.2 0.2 {}
