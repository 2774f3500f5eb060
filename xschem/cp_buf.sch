v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -760 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -720 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -680 0 0 {name=p3 lab=ctlp}
C {opin.sym} -600 -640 0 0 {name=p4 lab=ctln}
C {iopin.sym} -600 -600 0 0 {name=p5 lab=vcc}
C {iopin.sym} -600 -560 0 0 {name=p6 lab=vss}
C {iopin.sym} -600 -520 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=loadn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MOS input, no DC current from the poles} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=M2 l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=loadp}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R1 w=1e-6 l=2.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=sp}
C {lab_pin.sym} 560 30 0 1 {name=l10 lab=sn}
T {650 ohm degeneration, gain near one} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.5e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 860 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l14 lab=vss}
T {MOS sinks keep working with the sources near 0.5 V at slow_cold} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=M4 l=0.5e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 1140 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M5 l=0.5e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=nbias}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 1420 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 w=1e-6 l=24.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 0 230 0 1 {name=l24 lab=nbias}
T {6.4 k, so the load drop is a ratio of rppd} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 200 0 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 170 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 280 230 0 1 {name=l26 lab=loadn}
T {1 k, 0.25 V drop plus one Vbe sets vcc - 1.1 V} 320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=R3 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 170 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 560 230 0 1 {name=l28 lab=loadp}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 170 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 820 200 0 0 {name=l30 lab=loadp}
C {lab_pin.sym} 860 230 0 1 {name=l31 lab=ctlp}
C {lab_pin.sym} 860 200 0 1 {name=l32 lab=vss}
T {follower takes the base current of the delay cells} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 200 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 170 0 1 {name=l33 lab=ctlp}
C {lab_pin.sym} 1100 200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1140 230 0 1 {name=l35 lab=ctlp_e}
C {lab_pin.sym} 1140 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R14 w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l37 lab=ctlp_e}
C {lab_pin.sym} 1400 230 0 1 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=loadn}
C {lab_pin.sym} 20 430 0 1 {name=l41 lab=ctln}
C {lab_pin.sym} 20 400 0 1 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 400 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 370 0 1 {name=l43 lab=ctln}
C {lab_pin.sym} 260 400 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 300 430 0 1 {name=l45 lab=ctln_e}
C {lab_pin.sym} 300 400 0 1 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 560 400 0 0 {name=R16 w=0.5e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 370 0 1 {name=l47 lab=ctln_e}
C {lab_pin.sym} 560 430 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 400 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l49 lab=loadp}
C {lab_pin.sym} 840 430 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l51 lab=loadn}
C {lab_pin.sym} 1120 430 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l53 lab=sp}
C {lab_pin.sym} 1400 430 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 0 630 0 1 {name=l56 lab=vss}
