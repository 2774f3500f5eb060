v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 200 0 0 {name=p2 lab=inn}
C {opin.sym} 720 -200 0 0 {name=p3 lab=outp}
C {opin.sym} 720 200 0 0 {name=p4 lab=outn}
C {iopin.sym} -80 -320 0 1 {name=p5 lab=vcc}
C {iopin.sym} -80 0 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -80 320 0 0 {name=l1 lab=vcc}
N -80 -320 200 -320 {}
N 200 -320 720 -320 {}
N -80 0 300 0 {}
N 300 0 400 0 {}
N 400 0 560 0 {}
N 560 0 640 0 {}
N 640 0 720 0 {}
N -80 320 340 320 {}
N 340 320 720 320 {}
T {midp, midn, C1 and C2 keep their names, because the lane presets both plates by name.} -80 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -200 3 0 {name=R1 w=1e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -200 70 -200 {}
N 130 -200 200 -200 {}
C {sg13g2_pr/rppd.sym} 200 200 3 0 {name=R2 w=1e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 200 170 200 {}
N 230 200 340 200 {}
T {R1, R2: 2.5 k into 200 fF, 0.5 ns} -80 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -230 2 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
N 200 -260 200 -320 {}
N 200 -200 250 -200 {}
N 250 -200 300 -200 {}
C {lab_wire.sym} 250 -200 0 0 {name=l2 lab=midp}
C {sg13g2_pr/cap_cmim.sym} 340 230 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
N 340 260 340 320 {}
N 340 200 370 200 {}
N 370 200 400 200 {}
C {lab_wire.sym} 370 200 0 0 {name=l3 lab=midn}
C {sg13g2_pr/rppd.sym} 420 -200 3 0 {name=R3 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 -200 390 -200 {}
N 450 -200 560 -200 {}
N 560 -200 720 -200 {}
C {sg13g2_pr/rppd.sym} 540 200 3 0 {name=R4 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 200 510 200 {}
N 570 200 640 200 {}
N 640 200 720 200 {}
T {R3, R4: 5 k into the buffer gate, about 90 fF, 0.45 ns} 300 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -170 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
N 300 -140 300 0 {}
C {sg13g2_pr/cap_cpara.sym} 400 170 2 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
N 400 140 400 0 {}
C {sg13g2_pr/cap_cpara.sym} 560 -170 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
N 560 -140 560 0 {}
C {sg13g2_pr/cap_cpara.sym} 640 170 2 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
N 640 140 640 0 {}
T {C5 to C8: wires} 600 -100 0 0 0.2 0.2 {}
