v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -760 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -720 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -680 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -640 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -600 0 0 {name=p5 lab=vcc}
C {iopin.sym} -600 -560 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=midp}
T {2.5 k into 200 fF, 0.5 ns} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=R2 w=1e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 280 30 0 1 {name=l4 lab=midn}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l5 lab=midp}
C {lab_pin.sym} 560 30 0 1 {name=l6 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=midn}
C {lab_pin.sym} 840 30 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R3 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l9 lab=midp}
C {lab_pin.sym} 1120 30 0 1 {name=l10 lab=outp}
T {5 k into the buffer gate, about 90 fF, 0.45 ns} 1160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R4 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l11 lab=midn}
C {lab_pin.sym} 1400 30 0 1 {name=l12 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=midp}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l15 lab=midn}
C {lab_pin.sym} 280 230 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 170 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 560 230 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 840 230 0 1 {name=l20 lab=vss}
