v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 40 0 0 {name=p2 lab=an}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ap}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=fp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {followers drop the lower input one Vbe} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=an}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=fn}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QTF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=fp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=te_tf1}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RTF1 w=1u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l13 lab=te_tf1}
C {lab_pin.sym} 960 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=QTF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=fn}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=te_tf2}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RTF2 w=1u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l19 lab=te_tf2}
C {lab_pin.sym} 1600 30 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=x1}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=fp}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=lt}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=vss}
T {lower pair} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 220 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 190 0 1 {name=l25 lab=x2}
C {lab_pin.sym} 300 220 0 0 {name=l26 lab=fn}
C {lab_pin.sym} 340 250 0 1 {name=l27 lab=lt}
C {lab_pin.sym} 340 220 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 220 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 660 190 0 1 {name=l29 lab=lt}
C {lab_pin.sym} 620 220 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 660 250 0 1 {name=l31 lab=te_t1}
C {lab_pin.sym} 660 220 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 960 220 0 0 {name=RT1 w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 190 0 1 {name=l33 lab=te_t1}
C {lab_pin.sym} 960 250 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 220 0 0 {name=RL1 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 190 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} 1280 250 0 1 {name=l36 lab=outp}
T {300 mV swing at 1 mA} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 220 0 0 {name=RL2 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 190 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 1600 250 0 1 {name=l38 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=QU1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 1 {name=l39 lab=outn}
C {lab_pin.sym} -20 440 0 0 {name=l40 lab=vcc}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=x1}
C {lab_pin.sym} 20 440 0 1 {name=l42 lab=vss}
T {the XOR quad with its upper input held, for equal delay} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 440 0 0 {name=QU2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 410 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 300 440 0 0 {name=l44 lab=x1}
C {lab_pin.sym} 340 470 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 340 440 0 1 {name=l46 lab=vss}
T {off, loads like the idle quad device} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 440 0 0 {name=QU3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 410 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 620 440 0 0 {name=l48 lab=vcc}
C {lab_pin.sym} 660 470 0 1 {name=l49 lab=x2}
C {lab_pin.sym} 660 440 0 1 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 440 0 0 {name=QU4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 410 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 940 440 0 0 {name=l52 lab=x2}
C {lab_pin.sym} 980 470 0 1 {name=l53 lab=x2}
C {lab_pin.sym} 980 440 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 440 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 1280 470 0 1 {name=l56 lab=vss}
T {output to the demultiplexer, 80 um} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 440 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1600 410 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 1600 470 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l59 lab=x1}
C {lab_pin.sym} 0 690 0 1 {name=l60 lab=vss}
T {inside the gate} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 660 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l61 lab=x2}
C {lab_pin.sym} 320 690 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 660 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l63 lab=lt}
C {lab_pin.sym} 640 690 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 660 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 630 0 1 {name=l65 lab=fp}
C {lab_pin.sym} 960 690 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 660 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l67 lab=fn}
C {lab_pin.sym} 1280 690 0 1 {name=l68 lab=vss}
