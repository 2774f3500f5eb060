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
T {STAGE 1} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=mid1n}
T {150 ohm, 300 mV at 2 mA} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2 w=4e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=mid1p}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l5 lab=mid1n}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 1020 30 0 1 {name=l7 lab=emit1}
C {lab_pin.sym} 1020 0 0 1 {name=l8 lab=vss}
T {1 mA each at the crossing, 2 mA steered, near peak fT} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l9 lab=mid1p}
C {lab_pin.sym} 1480 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1520 30 0 1 {name=l11 lab=emit1}
C {lab_pin.sym} 1520 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2020 -30 0 1 {name=l13 lab=emit1}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 2020 30 0 1 {name=l15 lab=tail1}
C {lab_pin.sym} 2020 0 0 1 {name=l16 lab=vss}
T {4-unit tail, 2 mA} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=R3 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 1 {name=l17 lab=tail1}
C {lab_pin.sym} 2500 30 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l19 lab=mid1p}
C {lab_pin.sym} 0 230 0 1 {name=l20 lab=vss}
T {short hop to the next stage} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l21 lab=mid1n}
C {lab_pin.sym} 500 230 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l23 lab=emit1}
C {lab_pin.sym} 1000 230 0 1 {name=l24 lab=vss}
T {STAGE 2} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 w=4e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 0 430 0 1 {name=l26 lab=mid2n}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=R5 w=4e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 500 430 0 1 {name=l28 lab=mid2p}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 370 0 1 {name=l29 lab=mid2n}
C {lab_pin.sym} 980 400 0 0 {name=l30 lab=mid1p}
C {lab_pin.sym} 1020 430 0 1 {name=l31 lab=emit2}
C {lab_pin.sym} 1020 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 370 0 1 {name=l33 lab=mid2p}
C {lab_pin.sym} 1480 400 0 0 {name=l34 lab=mid1n}
C {lab_pin.sym} 1520 430 0 1 {name=l35 lab=emit2}
C {lab_pin.sym} 1520 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2020 370 0 1 {name=l37 lab=emit2}
C {lab_pin.sym} 1980 400 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 2020 430 0 1 {name=l39 lab=tail2}
C {lab_pin.sym} 2020 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 2500 400 0 0 {name=R6 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 370 0 1 {name=l41 lab=tail2}
C {lab_pin.sym} 2500 430 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l43 lab=mid2p}
C {lab_pin.sym} 0 630 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l45 lab=mid2n}
C {lab_pin.sym} 500 630 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l47 lab=emit2}
C {lab_pin.sym} 1000 630 0 1 {name=l48 lab=vss}
T {STAGE 3} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R7 w=4e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 0 830 0 1 {name=l50 lab=outn}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=R8 w=4e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 1 {name=l51 lab=vcc}
C {lab_pin.sym} 500 830 0 1 {name=l52 lab=outp}
C {sg13g2_pr/npn13G2.sym} 1000 800 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 770 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 980 800 0 0 {name=l54 lab=mid2p}
C {lab_pin.sym} 1020 830 0 1 {name=l55 lab=emit3}
C {lab_pin.sym} 1020 800 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 800 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 770 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 1480 800 0 0 {name=l58 lab=mid2n}
C {lab_pin.sym} 1520 830 0 1 {name=l59 lab=emit3}
C {lab_pin.sym} 1520 800 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 800 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2020 770 0 1 {name=l61 lab=emit3}
C {lab_pin.sym} 1980 800 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 2020 830 0 1 {name=l63 lab=tail3}
C {lab_pin.sym} 2020 800 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 2500 800 0 0 {name=R9 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 770 0 1 {name=l65 lab=tail3}
C {lab_pin.sym} 2500 830 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 0 1030 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1000 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 500 1030 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l71 lab=emit3}
C {lab_pin.sym} 1000 1030 0 1 {name=l72 lab=vss}
