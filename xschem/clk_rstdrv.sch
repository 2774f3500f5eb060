v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=rp}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=rn}
C {opin.sym} -400 -180 0 0 {name=p3 lab=rh}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rpl}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {followers keep the pair out of saturation at 600 mV} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=15.297e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=rpl}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=rn}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=rnl}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.5e-6 l=15.297e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=rnl}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=rpl}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=t1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=rh}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=rnl}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=t1}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=t1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=t1_e}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R3 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l25 lab=t1_e}
C {lab_pin.sym} 2100 30 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 w=0.5e-6 l=2.063e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 0 230 0 1 {name=l28 lab=rh}
T {1.2 kohm, reset low level is vcc - 0.6 V} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l29 lab=rh}
C {lab_pin.sym} 300 230 0 1 {name=l30 lab=vss}
T {runs to three dividers} 340 240 0 0 0.2 0.2 {}
