v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=rst}
C {iopin.sym} 700 -250 0 1 {name=p2 lab=intp}
C {iopin.sym} 900 -250 0 1 {name=p3 lab=intn}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rhigh.sym} -200 -260 0 0 {name=R1 w=0.5e-6 l=5.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -200 -170 0 0 {name=R4 w=0.5e-6 l=10.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -290 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -200 -140 0 1 {name=l2 lab=vss}
N -200 -230 -200 -215 {}
N -200 -215 -200 -200 {}
N -200 -215 -100 -215 {}
N -100 -215 -100 -160 {}
N -100 -160 380 -160 {}
N 380 -160 380 -100 {}
C {lab_pin.sym} -100 -215 0 0 {name=l3 lab=vref}
T {17 k over 33 k, 50 uA, vref = 0.65 vcc, so the locked common mode sits near vcc - 0.75 V} -360 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M1 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -100 0 0 {name=M2 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -100 0 0 {name=M3 l=1e-6 w=10e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 280 -100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 440 -100 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 120 -130 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 280 -130 0 1 {name=l8 lab=vcc}
C {lab_pin.sym} 80 -100 0 0 {name=l9 lab=intp}
C {lab_pin.sym} 240 -100 0 0 {name=l10 lab=intn}
N 380 -100 400 -100 {}
N 120 -70 120 -40 {}
N 120 -40 200 -40 {}
N 200 -40 280 -40 {}
N 280 -40 440 -40 {}
N 280 -70 280 -40 {}
N 440 -70 440 -40 {}
C {lab_pin.sym} 120 -40 0 0 {name=l11 lab=cs}
C {sg13g2_pr/rppd.sym} 440 30 0 0 {name=R2 w=1e-6 l=10.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 440 -40 440 0 {}
C {lab_pin.sym} 440 60 0 1 {name=l12 lab=vss}
T {gates only, no DC load on the integrator} 40 -230 0 0 0.2 0.2 {}
T {2.8 k, about 250 uA, so the sources can give 1 mA in all} 460 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M4 l=2e-6 w=40e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M5 l=2e-6 w=40e-6 ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M6 l=2e-6 w=40e-6 ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 420 -400 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} 620 -430 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vcc}
C {lab_pin.sym} 820 -430 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 820 -400 0 1 {name=l18 lab=vcc}
N 380 -400 360 -400 {}
N 360 -400 360 -350 {}
N 580 -400 560 -400 {}
N 560 -400 560 -350 {}
N 780 -400 760 -400 {}
N 760 -400 760 -350 {}
N 360 -350 420 -350 {}
N 420 -350 440 -350 {}
N 440 -350 480 -350 {}
N 480 -350 560 -350 {}
N 560 -350 760 -350 {}
N 420 -370 420 -350 {}
N 440 -130 440 -350 {}
C {lab_pin.sym} 360 -350 0 0 {name=l19 lab=mirror}
T {sources the average pump current, 125 uA a side at rho 0.5. L = 2u for output resistance, which sets the leak} 560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 -300 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
N 480 -350 480 -330 {}
C {lab_pin.sym} 480 -270 0 1 {name=l20 lab=vss}
N 620 -370 620 -250 {}
N 620 -250 640 -250 {}
N 640 -250 660 -250 {}
N 660 -250 700 -250 {}
N 820 -370 820 -250 {}
N 820 -250 840 -250 {}
N 840 -250 860 -250 {}
N 860 -250 900 -250 {}
C {sg13g2_pr/cap_cmim.sym} 660 -220 0 0 {name=C1 model=cap_cmim w=20.9e-6 l=20.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 -220 0 0 {name=C2 model=cap_cmim w=20.9e-6 l=20.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -190 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 860 -190 0 1 {name=l22 lab=vcc}
T {0.66 pF, with the poles, the buffer gate, the source drains and wiring 1 pF a side} 940 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -80 0 0 {name=M8 l=0.45e-6 w=20e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l23 lab=vcc}
N 720 -110 720 -130 {}
N 720 -130 640 -130 {}
N 640 -130 640 -250 {}
N 720 -50 720 -20 {}
N 720 -20 840 -20 {}
N 840 -20 840 -250 {}
T {shorts intp to intn, 20 um wide so that about 40 mV holds the pump's full current while reset} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 80 0 0 {name=R3 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 170 0 0 {name=M7 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 50 0 1 {name=l24 lab=vcc}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=rst}
C {lab_pin.sym} 560 200 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 560 170 0 1 {name=l27 lab=vss}
N 560 110 560 125 {}
N 560 125 560 140 {}
N 560 125 660 125 {}
N 660 125 660 -80 {}
N 660 -80 680 -80 {}
C {lab_pin.sym} 660 125 0 1 {name=l28 lab=rst_lo}
T {about 100 k} 600 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -220 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 -220 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -250 0 1 {name=l29 lab=intp}
C {lab_pin.sym} 1000 -190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1100 -250 0 1 {name=l31 lab=intn}
C {lab_pin.sym} 1100 -190 0 1 {name=l32 lab=vss}
T {pump, caps and poles, about 100 um} 960 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 30 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
N 200 -40 200 0 {}
C {lab_pin.sym} 200 60 0 1 {name=l33 lab=vss}
