v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -760 0 0 {name=p1 lab=rst}
C {iopin.sym} -600 -720 0 0 {name=p2 lab=intp}
C {iopin.sym} -600 -680 0 0 {name=p3 lab=intn}
C {iopin.sym} -600 -640 0 0 {name=p4 lab=vcc}
C {iopin.sym} -600 -600 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=20.9e-6 l=20.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=intp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vcc}
T {0.66 pF, with the poles, the buffer gate, the source drains and wiring 1 pF a side} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=C2 model=cap_cmim w=20.9e-6 l=20.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=intn}
C {lab_pin.sym} 280 30 0 1 {name=l4 lab=vcc}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=R1 w=0.5e-6 l=5.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 560 30 0 1 {name=l6 lab=vref}
T {vref = 0.65 vcc, so the locked common mode sits near vcc - 0.75 V} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=R4 w=0.5e-6 l=10.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=vref}
C {lab_pin.sym} 840 30 0 1 {name=l8 lab=vss}
T {17 k over 33 k, 50 uA} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=M1 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=intp}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=cs}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vss}
T {gates only, no DC load on the integrator} 1160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M2 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=intn}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=cs}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=1e-6 w=10e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=cs}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 280 200 0 0 {name=R2 w=1e-6 l=10.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 170 0 1 {name=l21 lab=cs}
C {lab_pin.sym} 280 230 0 1 {name=l22 lab=vss}
T {2.8 k, about 250 uA, so the sources can give 1 mA in all} 320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=M4 l=2e-6 w=40e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 540 200 0 0 {name=l24 lab=mirror}
C {lab_pin.sym} 580 230 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 580 200 0 1 {name=l26 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=M5 l=2e-6 w=40e-6 ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 860 230 0 1 {name=l29 lab=intp}
C {lab_pin.sym} 860 200 0 1 {name=l30 lab=vcc}
T {sources the average pump current, 125 uA a side at rho 0.5. L = 2u for output resistance, which sets the leak} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 200 0 0 {name=M6 l=2e-6 w=40e-6 ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 1100 200 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 1140 230 0 1 {name=l33 lab=intn}
C {lab_pin.sym} 1140 200 0 1 {name=l34 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M7 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l35 lab=rst_lo}
C {lab_pin.sym} 1380 200 0 0 {name=l36 lab=rst}
C {lab_pin.sym} 1420 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R3 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} 0 430 0 1 {name=l40 lab=rst_lo}
T {about 100 k} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 400 0 0 {name=M8 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l41 lab=intp}
C {lab_pin.sym} 260 400 0 0 {name=l42 lab=rst_lo}
C {lab_pin.sym} 300 430 0 1 {name=l43 lab=intn}
C {lab_pin.sym} 300 400 0 1 {name=l44 lab=vcc}
T {shorts intp to intn} 320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 400 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 370 0 1 {name=l45 lab=intp}
C {lab_pin.sym} 560 430 0 1 {name=l46 lab=vss}
T {pump, caps and poles, about 100 um} 600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 400 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l47 lab=intn}
C {lab_pin.sym} 840 430 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 400 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 1120 430 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l51 lab=cs}
C {lab_pin.sym} 1400 430 0 1 {name=l52 lab=vss}
