v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=padp}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=padn}
C {opin.sym} -400 -180 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=padp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vt}
T {50 ohm termination} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=padn}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vt}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=0.5e-6 l=9.458e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=vt}
T {vt about vcc - 0.5 V} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4 w=0.5e-6 l=38.651e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=vt}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=vt}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=padp}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=t1}
C {lab_pin.sym} 1520 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l16 lab=padn}
C {lab_pin.sym} 1820 30 0 1 {name=l17 lab=t1}
C {lab_pin.sym} 1820 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2120 -30 0 1 {name=l19 lab=t1}
C {lab_pin.sym} 2080 0 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=t1_e}
C {lab_pin.sym} 2120 0 0 1 {name=l22 lab=vss}
T {2 mA} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R5 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l23 lab=t1_e}
C {lab_pin.sym} 0 230 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R6 w=2e-6 l=0.887e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 300 230 0 1 {name=l26 lab=outp}
T {150 ohm for 300 mV} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R7 w=2e-6 l=0.887e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 600 230 0 1 {name=l28 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 900 230 0 1 {name=l30 lab=vss}
T {collector wire} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1200 230 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=CP3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l33 lab=t1}
C {lab_pin.sym} 1500 230 0 1 {name=l34 lab=vss}
