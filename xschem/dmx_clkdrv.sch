v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {opin.sym} -600 80 0 0 {name=p3 lab=outp}
C {opin.sym} -600 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
C {ipin.sym} -600 240 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {followers, one Vbe down} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=degenp}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {one unit each side, 0.5 mA} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=degenp}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=degenn}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=degenn}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=vss}
