v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
T {REFERENCE MIRROR} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_e}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {IREF 100 uA diode, same geometry as Q2} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=ref_e}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 lab=copy}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=iref}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=copy_e}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=copy_e}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=vss}
T {PMOS GAIN OF FIVE} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=copy}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=copy}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vcc}
T {short and small: the gates must slew within a few ns at power-up} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=M2 l=0.5u w=10.55u ng=2 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l17 lab=unit_c}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=copy}
C {lab_pin.sym} 520 170 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=vcc}
T {ratio 5.3 makes up for the Early effect, the unit tail sits 0.8 V higher than a CML tail} 560 190 0 0 0.2 0.2 {}
T {UNIT TAIL AND BETA HELPER} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=unit_c}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=unit_e}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {the unit tail itself, sets vbn} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=R3 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 1 {name=l25 lab=unit_e}
C {lab_pin.sym} 500 430 0 1 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 370 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 980 400 0 0 {name=l28 lab=unit_c}
C {lab_pin.sym} 1020 430 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 1020 400 0 1 {name=l30 lab=vss}
T {supplies the base current of every tail} 1060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R4 w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 1500 430 0 1 {name=l32 lab=vss}
T {about 3 kohm, keeps the helper on} 1560 390 0 0 0.2 0.2 {}
T {COMPENSATION} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l33 lab=unit_c}
C {lab_pin.sym} 0 630 0 1 {name=l34 lab=vss}
T {dominant pole on the helper base, about 2.4 pF. The vbn pole stays above the loop crossover even with 10 pF of tails} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=C2 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l35 lab=vbn}
C {lab_pin.sym} 500 630 0 1 {name=l36 lab=vss}
T {vbn decoupling, about 3.7 pF} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l37 lab=unit_c}
C {lab_pin.sym} 1000 630 0 1 {name=l38 lab=vss}
T {50 um of Metal2} 1060 590 0 0 0.2 0.2 {}
