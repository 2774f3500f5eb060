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
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=t1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=t1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=t1_e}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {2 mA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=t1_e}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=2e-6 l=0.887e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 1200 30 0 1 {name=l16 lab=outp}
T {150 ohm for 300 mV} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=2e-6 l=0.887e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 1500 30 0 1 {name=l18 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1800 30 0 1 {name=l20 lab=vss}
T {collector wire} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 2100 30 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CP3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l23 lab=t1}
C {lab_pin.sym} 0 230 0 1 {name=l24 lab=vss}
