v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 640 -200 0 1 {name=p2 lab=inn}
C {opin.sym} 700 -270 0 0 {name=p3 lab=outp}
C {opin.sym} 700 -290 0 0 {name=p4 lab=outn}
C {iopin.sym} -120 -400 0 0 {name=p5 lab=vcc}
C {iopin.sym} -120 300 0 0 {name=p6 lab=vss}
C {ipin.sym} -120 100 0 0 {name=p7 lab=vbn}
N -120 -400 720 -400 {}
N -120 300 720 300 {}
T {DEGENERATED PAIR} -100 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 -340 0 0 {name=R1 w=8e-6 l=2.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -340 0 0 {name=R2 w=8e-6 l=2.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm at 4 mA,
0.4 V below vcc} 120 -370 0 0 0.2 0.2 {}
N 100 -400 100 -370 {}
N 500 -400 500 -370 {}
C {sg13g2_pr/npn13G2.sym} 80 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 520 -200 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3 keeps the peak
current under 2 mA
an emitter} -60 -250 0 0 0.2 0.2 {}
N 100 -310 100 -290 {}
N 100 -290 100 -270 {}
N 100 -270 100 -230 {}
N 500 -310 500 -270 {}
N 500 -270 500 -230 {}
C {lab_pin.sym} 100 -200 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 500 -200 0 0 {name=l2 lab=vss}
N -40 -200 60 -200 {}
N 540 -200 640 -200 {}
C {sg13g2_pr/cap_cmim.sym} 300 -270 1 0 {name=C2 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
T {45 fF, gain rolls
off above 8 GHz} 250 -250 0 0 0.2 0.2 {}
N 100 -270 270 -270 {}
N 330 -270 500 -270 {}
N 500 -270 700 -270 {}
N 100 -290 700 -290 {}
C {sg13g2_pr/cap_cpara.sym} 620 -320 2 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 -240 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N 620 -290 620 -290 {}
N 660 -270 660 -270 {}
C {lab_pin.sym} 620 -350 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 660 -210 0 1 {name=l4 lab=vss}
T {collector and load
wiring in the cell} 720 -240 0 0 0.2 0.2 {}
N 100 -170 100 -100 {}
N 100 -100 100 -40 {}
N 100 -40 100 20 {}
N 500 -170 500 -100 {}
N 500 -100 500 -40 {}
N 500 -40 500 20 {}
C {sg13g2_pr/rppd.sym} 300 -100 3 0 {name=R3 w=2e-6 l=1.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 -100 270 -100 {}
N 330 -100 500 -100 {}
T {RE 235 ohm, DC gain
near -3 dB} 250 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -40 3 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N 100 -40 270 -40 {}
N 330 -40 500 -40 {}
T {CE about 220 fF, zero near 3 GHz
puts the first post-cursor
at zero at the pulse peak} 250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 0 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_wire.sym} 100 -100 0 0 {name=l5 lab=emitp}
C {lab_wire.sym} 500 -100 0 0 {name=l6 lab=emitn}
N 160 -30 160 -40 {}
N 440 -30 440 -40 {}
C {lab_pin.sym} 160 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 30 0 0 {name=l8 lab=vss}
T {SPLIT TAILS} -100 60 0 0 0.3 0.3 {}
N 100 20 200 20 {}
N 500 20 400 20 {}
C {sg13g2_pr/npn13G2.sym} 80 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 180 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 520 100 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 420 100 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
N 100 20 100 70 {}
N 200 20 200 70 {}
N 500 20 500 70 {}
N 400 20 400 70 {}
T {1 mA a unit,
4 mA a side} 230 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 100 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 100 100 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 160 100 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 200 100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 500 100 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 440 100 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 400 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R4 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 130 100 170 {}
N 100 230 100 300 {}
C {lab_wire.sym} 100 170 0 0 {name=l17 lab=tailp1}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R5 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 130 200 170 {}
N 200 230 200 300 {}
C {lab_wire.sym} 200 170 0 0 {name=l18 lab=tailp2}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R6 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 500 130 500 170 {}
N 500 230 500 300 {}
C {lab_wire.sym} 500 170 0 0 {name=l19 lab=tailn1}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R7 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 130 400 170 {}
N 400 230 400 300 {}
C {lab_wire.sym} 400 170 0 0 {name=l20 lab=tailn2}
