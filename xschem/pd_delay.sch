v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 200 -80 0 0 {name=p1 lab=ap}
C {ipin.sym} -80 -80 0 0 {name=p2 lab=an}
C {opin.sym} 1360 -340 0 0 {name=p3 lab=yp}
C {opin.sym} 1360 -240 0 0 {name=p4 lab=yn}
C {iopin.sym} -160 -680 0 0 {name=p5 lab=vcc}
C {iopin.sym} -160 400 0 0 {name=p6 lab=vss}
C {iopin.sym} -160 300 0 0 {name=p7 lab=vbn}
N -160 -680 1360 -680 {}
N -160 400 1360 400 {}
T {Same path as a latch from clock to output: follower, lower pair, then a common-base device with its base at the high level} -160 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 280 -80 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 -80 0 1 {name=l1 lab=vss}
N 200 -80 260 -80 {}
N 300 -110 300 -680 {}
N 300 -50 300 -10 {}
N 300 -10 300 30 {}
T {as the latch clock follower} 320 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 60 0 0 {name=Q1t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 60 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 300 60 0 1 {name=l3 lab=vss}
N 300 90 300 200 {}
C {lab_pin.sym} 300 200 0 1 {name=l4 lab=alp_e}
N 300 200 300 300 {}
C {sg13g2_pr/rppd.sym} 300 330 0 1 {name=R1t w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 360 300 400 {}
T {follower tails as in the latch} 330 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -80 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=vss}
N -80 -80 -20 -80 {}
N 20 -110 20 -680 {}
N 20 -50 20 -10 {}
N 20 -10 20 30 {}
N 20 -10 80 -10 {}
N 80 -10 160 -10 {}
C {lab_wire.sym} 160 -10 0 1 {name=l6 lab=aln}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=Q2t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 60 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
N 20 90 20 130 {}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=aln_e}
N 20 130 20 160 {}
C {sg13g2_pr/rppd.sym} 20 190 0 1 {name=R2t w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 220 20 400 {}
C {sg13g2_pr/npn13G2.sym} 520 -10 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -10 0 1 {name=l10 lab=vss}
N 300 -10 380 -10 {}
N 380 -10 440 -10 {}
N 440 -10 500 -10 {}
C {lab_wire.sym} 440 -10 0 0 {name=l11 lab=alp}
C {sg13g2_pr/npn13G2.sym} 720 -10 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 -10 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 740 -10 0 1 {name=l13 lab=aln}
N 540 20 540 60 {}
N 540 60 620 60 {}
N 620 60 700 60 {}
N 700 60 700 20 {}
N 700 60 780 60 {}
C {lab_wire.sym} 620 60 0 0 {name=l14 lab=tail}
T {as the clock pair} 760 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 -180 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -180 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 540 -180 0 1 {name=l16 lab=vss}
N 540 -150 540 -110 {}
N 540 -110 540 -40 {}
N 440 -110 540 -110 {}
C {lab_wire.sym} 540 -110 0 0 {name=l17 lab=xa}
C {sg13g2_pr/npn13G2.sym} 720 -180 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -180 0 1 {name=l18 lab=vcc}
C {lab_pin.sym} 700 -180 0 0 {name=l19 lab=vss}
N 700 -150 700 -110 {}
N 700 -110 700 -40 {}
N 700 -110 800 -110 {}
C {lab_wire.sym} 700 -110 0 1 {name=l20 lab=xb}
T {stands in for the track device that is on} 760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 150 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 580 150 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 620 150 0 1 {name=l22 lab=vss}
N 620 60 620 120 {}
N 620 180 620 240 {}
C {lab_pin.sym} 620 240 0 1 {name=l23 lab=tail_e}
N 620 240 620 300 {}
T {two units, 1 mA} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 330 0 0 {name=R9 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 620 360 620 400 {}
C {sg13g2_pr/rppd.sym} 700 -440 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 -680 700 -470 {}
N 700 -410 700 -340 {}
N 700 -340 700 -210 {}
T {294 ohm, 1 mA tail gives 0.29 V a side} 720 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 -440 0 1 {name=R2 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 -680 540 -470 {}
N 540 -410 540 -240 {}
N 540 -240 540 -210 {}
C {sg13g2_pr/cap_cmim.sym} 840 -310 0 0 {name=C8 model=cap_cmim w=4.25e-6 l=4.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -280 0 1 {name=l24 lab=vss}
N 700 -340 840 -340 {}
N 840 -340 980 -340 {}
N 980 -340 1360 -340 {}
T {28 fF stands in for the fan-out of a latch output} 780 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -210 0 0 {name=C9 model=cap_cmim w=4.25e-6 l=4.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -180 0 1 {name=l25 lab=vss}
N 540 -240 1080 -240 {}
N 1080 -240 1220 -240 {}
N 1220 -240 1360 -240 {}
C {sg13g2_pr/cap_cpara.sym} 980 -310 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 -280 0 1 {name=l26 lab=vss}
T {as the latch outputs} 1100 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1220 -210 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 20 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 50 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 20 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 80 50 0 1 {name=l29 lab=vss}
T {follower to pair wire} 90 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 -80 0 1 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 -50 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -80 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -50 0 1 {name=l31 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 90 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 120 0 1 {name=l32 lab=vss}
T {as the track, hold and tail nodes of the latch} 760 150 0 0 0.2 0.2 {}
