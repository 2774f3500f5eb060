v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 200 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} 640 -100 0 1 {name=p2 lab=inn}
C {opin.sym} 760 -160 0 0 {name=p3 lab=ctlp}
C {opin.sym} 760 -280 0 0 {name=p4 lab=ctln}
C {iopin.sym} -200 -400 0 0 {name=p5 lab=vcc}
C {iopin.sym} -200 -370 0 0 {name=p6 lab=vss}
C {iopin.sym} -200 -340 0 0 {name=p7 lab=vbn}
T {vbn is unused, kept for the pin order of the cell} -170 -350 0 0 0.2 0.2 {}
T {BIAS} -120 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R4 w=1e-6 l=24.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=vcc}
T {6.4 k, so the load drop is a ratio of rppd} -200 -260 0 0 0.2 0.2 {}
N 0 -270 0 -220 {}
N 0 -220 0 -190 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -160 0 0 {name=M5 l=0.5e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -40 -160 -40 -220 {}
N -40 -220 0 -220 {}
C {lab_pin.sym} 0 -130 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 0 -160 0 1 {name=l3 lab=vss}
N -40 -160 -40 110 {}
N -40 110 260 110 {}
N 260 110 580 110 {}
N 260 110 260 40 {}
N 580 110 580 40 {}
C {lab_pin.sym} 100 110 0 0 {name=l4 lab=nbias}
T {INPUT PAIR} 340 -330 0 0 0.2 0.2 {}
N 200 -100 260 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -100 0 0 {name=M1 l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -100 0 1 {name=M2 l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 -100 640 -100 {}
C {lab_pin.sym} 300 -100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 540 -100 0 0 {name=l6 lab=vss}
T {MOS input, no DC current from the poles} 130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -220 0 0 {name=R2 w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 -220 0 0 {name=R3 w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -250 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 540 -250 0 1 {name=l8 lab=vcc}
N 300 -190 300 -160 {}
N 300 -160 300 -130 {}
N 540 -190 540 -160 {}
N 540 -160 540 -130 {}
T {570 ohm on 0.8 to 1.4 mA. The loads drive the ten cells' gates directly, so the control} 620 -330 0 0 0.2 0.2 {}
T {sits 0.47 to 0.67 V below vcc, high enough for the tails of the hv steering pairs} 620 -310 0 0 0.2 0.2 {}
N 300 -160 360 -160 {}
N 360 -160 420 -160 {}
N 420 -160 420 -280 {}
N 420 -280 760 -280 {}
N 540 -160 680 -160 {}
N 680 -160 760 -160 {}
C {sg13g2_pr/cap_cpara.sym} 360 -130 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 -100 0 1 {name=l9 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 -130 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 680 -100 0 1 {name=l10 lab=vss}
T {DEGENERATION AND SINKS} 620 -20 0 0 0.2 0.2 {}
N 300 -70 300 -40 {}
N 300 -40 340 -40 {}
N 340 -40 390 -40 {}
N 300 -40 300 10 {}
N 540 -70 540 -40 {}
N 500 -40 540 -40 {}
N 450 -40 500 -40 {}
N 540 -40 540 10 {}
C {sg13g2_pr/rppd.sym} 420 -40 3 0 {name=R1 w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {450 ohm keeps the gain near 1.1, as with the} 620 10 0 0 0.2 0.2 {}
T {earlier 1 k loads and followers} 620 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 -10 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 340 20 0 1 {name=l11 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -10 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 20 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 40 0 0 {name=M3 l=0.5e-6 w=120e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 40 0 1 {name=M4 l=0.5e-6 w=120e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 300 40 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 540 70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 540 40 0 0 {name=l16 lab=vss}
T {six times the bias branch, for a low source impedance} 620 60 0 0 0.2 0.2 {}
T {MOS sinks need less headroom than npn at slow_cold} 620 80 0 0 0.2 0.2 {}
