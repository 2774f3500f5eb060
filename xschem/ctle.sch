v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vbn}
T {LOADS} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=8e-6 l=2.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outn}
T {100 ohm, 4 mA gives vcc - 0.4 V, 0.5 mA per um of width} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2 w=8e-6 l=2.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=outp}
T {DEGENERATED PAIR} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=emitp}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {Nx=3 keeps the peak current under 2 mA per emitter} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 520 170 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 520 230 0 1 {name=l11 lab=emitn}
C {lab_pin.sym} 520 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R3 w=2e-6 l=1.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l13 lab=emitp}
C {lab_pin.sym} 1000 230 0 1 {name=l14 lab=emitn}
T {RE 235 ohm sets the DC gain near -3 dB} 1060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l15 lab=emitp}
C {lab_pin.sym} 1500 230 0 1 {name=l16 lab=emitn}
T {CE about 340 fF, zero near 2 GHz} 1560 190 0 0 0.2 0.2 {}
T {SPLIT TAILS} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=emitp}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=tailp1}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {two 4-unit tails a side, 4 mA} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=R4 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 1 {name=l21 lab=tailp1}
C {lab_pin.sym} 500 430 0 1 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1020 370 0 1 {name=l23 lab=emitp}
C {lab_pin.sym} 980 400 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1020 430 0 1 {name=l25 lab=tailp2}
C {lab_pin.sym} 1020 400 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R5 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 1 {name=l27 lab=tailp2}
C {lab_pin.sym} 1500 430 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2020 370 0 1 {name=l29 lab=emitn}
C {lab_pin.sym} 1980 400 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 2020 430 0 1 {name=l31 lab=tailn1}
C {lab_pin.sym} 2020 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 2500 400 0 0 {name=R6 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 370 0 1 {name=l33 lab=tailn1}
C {lab_pin.sym} 2500 430 0 1 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=emitn}
C {lab_pin.sym} -20 600 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=tailn2}
C {lab_pin.sym} 20 600 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=R7 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 1 {name=l39 lab=tailn2}
C {lab_pin.sym} 500 630 0 1 {name=l40 lab=vss}
T {OUTPUT POLE} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 0 830 0 1 {name=l42 lab=outn}
T {about 45 fF across the outputs rolls off the gain above 8 GHz} 60 790 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 940 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 0 1030 0 1 {name=l44 lab=vss}
T {collector and load wiring inside the cell} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1000 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 500 1030 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l47 lab=emitp}
C {lab_pin.sym} 1000 1030 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l49 lab=emitn}
C {lab_pin.sym} 1500 1030 0 1 {name=l50 lab=vss}
