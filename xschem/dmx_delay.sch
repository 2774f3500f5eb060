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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outn}
T {600 ohm for 300 mV at 0.5 mA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=1e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=outp}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=emitter}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=emitter}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=emitter}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=degen}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {one unit tail, 0.5 mA} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=degen}
C {lab_pin.sym} 1500 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=vss}
T {40 fF with 600 ohm gives about 20 ps a stage} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 300 330 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 600 330 0 0 {name=l24 lab=vss}
T {wire to the next stage, 3 fF} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 900 330 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l27 lab=emitter}
C {lab_pin.sym} 1200 330 0 0 {name=l28 lab=vss}
