v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 540 -260 0 0 {name=p1 lab=dp}
C {ipin.sym} 540 -300 0 0 {name=p2 lab=dn}
C {ipin.sym} 320 -180 0 0 {name=p3 lab=clkp}
C {ipin.sym} 20 -180 0 0 {name=p4 lab=clkn}
C {opin.sym} 1380 -340 0 0 {name=p5 lab=qp}
C {opin.sym} 1380 -380 0 0 {name=p6 lab=qn}
C {iopin.sym} -140 -560 0 0 {name=p7 lab=vcc}
C {iopin.sym} -140 360 0 0 {name=p8 lab=vss}
C {iopin.sym} -140 240 0 0 {name=p9 lab=vbn}
T {Transparent while clkp is high, holds while it is low} -140 -700 0 0 0.3 0.3 {}
N -140 -560 120 -560 {}
N 120 -560 420 -560 {}
N 420 -560 680 -560 {}
N 680 -560 820 -560 {}
N 820 -560 1420 -560 {}
N -140 360 120 360 {}
N 120 360 420 360 {}
N 420 360 660 360 {}
N 660 360 950 360 {}
N 950 360 1420 360 {}
T {CLOCK FOLLOWERS} -140 -440 0 0 0.2 0.2 {}
T {clock shifted down one Vbe for the clock pair} -140 -410 0 0 0.2 0.2 {}
T {follower tails one unit each, 0.5 mA} -140 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -180 0 1 {name=l1 lab=vss}
N 320 -180 380 -180 {}
N 420 -210 420 -560 {}
C {sg13g2_pr/npn13G2.sym} 400 -60 0 0 {name=Q1t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -60 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 380 -60 0 0 {name=l3 lab=vbn}
N 420 -150 420 -120 {}
N 420 -120 420 -90 {}
C {sg13g2_pr/rppd.sym} 420 60 0 0 {name=R1t w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 420 -30 420 30 {}
C {lab_wire.sym} 420 30 0 0 {name=l4 lab=ckp_e}
N 420 90 420 360 {}
C {sg13g2_pr/npn13G2.sym} 100 -180 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -180 0 1 {name=l5 lab=vss}
N 20 -180 80 -180 {}
N 120 -210 120 -560 {}
C {sg13g2_pr/npn13G2.sym} 100 -60 0 0 {name=Q2t model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 80 -60 0 0 {name=l7 lab=vbn}
N 120 -150 120 -120 {}
N 120 -120 120 -90 {}
C {sg13g2_pr/rppd.sym} 120 60 0 0 {name=R2t w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 120 -30 120 30 {}
C {lab_wire.sym} 120 30 0 0 {name=l8 lab=ckn_e}
N 120 90 120 360 {}
T {clock pair} 900 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 730 -120 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 750 -120 0 1 {name=l9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1170 -120 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1150 -120 0 0 {name=l10 lab=vss}
N 420 -120 560 -120 {}
N 560 -120 710 -120 {}
C {lab_wire.sym} 560 -120 0 0 {name=l11 lab=ckp}
N 120 -120 220 -120 {}
N 220 -120 220 300 {}
N 220 300 660 300 {}
N 660 300 1300 300 {}
N 1300 300 1300 -120 {}
N 1300 -120 1190 -120 {}
C {lab_wire.sym} 220 -120 0 0 {name=l12 lab=ckn}
T {track pair} 600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 -260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 -260 0 1 {name=l13 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 -260 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -260 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 860 -260 0 1 {name=l15 lab=dn}
N 540 -260 640 -260 {}
N 680 -230 680 -200 {}
N 680 -200 750 -200 {}
N 750 -200 820 -200 {}
N 820 -200 820 -230 {}
N 750 -200 750 -150 {}
C {lab_wire.sym} 750 -200 0 0 {name=l16 lab=track}
T {hold pair} 1240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1060 -260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1080 -260 0 1 {name=l17 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 -260 0 1 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -260 0 0 {name=l18 lab=vss}
N 1080 -230 1080 -200 {}
N 1080 -200 1150 -200 {}
N 1150 -200 1220 -200 {}
N 1220 -200 1220 -230 {}
N 1150 -200 1150 -150 {}
C {lab_wire.sym} 1150 -200 0 0 {name=l19 lab=hold}
T {two units, 1 mA} 760 0 0 0 0.2 0.2 {}
T {The headroom check probes tail and tail_e by name.} 610 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 930 20 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 950 20 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 910 20 0 0 {name=l21 lab=vbn}
N 750 -90 750 -60 {}
N 750 -60 950 -60 {}
N 950 -60 1060 -60 {}
N 1060 -60 1150 -60 {}
N 1150 -60 1150 -90 {}
N 950 -60 950 -10 {}
C {lab_wire.sym} 950 -60 0 0 {name=l22 lab=tail}
C {sg13g2_pr/rppd.sym} 950 140 0 0 {name=R9 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 950 50 950 110 {}
C {lab_wire.sym} 950 110 0 0 {name=l23 lab=tail_e}
N 950 170 950 360 {}
T {294 ohm, 1 mA tail gives 0.29 V a side} 880 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -450 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 820 -560 820 -480 {}
C {sg13g2_pr/rppd.sym} 680 -450 0 0 {name=R2 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 -560 680 -480 {}
N 680 -420 680 -380 {}
N 680 -380 680 -290 {}
N 680 -380 1080 -380 {}
N 1080 -380 1080 -290 {}
N 1080 -380 1260 -380 {}
N 1260 -380 1260 -260 {}
N 1260 -380 1380 -380 {}
N 820 -420 820 -340 {}
N 820 -340 820 -290 {}
N 820 -340 1040 -340 {}
N 1040 -340 1040 -260 {}
N 1040 -340 1220 -340 {}
N 1220 -340 1220 -290 {}
N 1220 -340 1320 -340 {}
N 1320 -340 1380 -340 {}
T {collectors and loads, about 5 fF} 1300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 -290 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 -260 0 1 {name=l24 lab=vss}
N 1320 -340 1320 -320 {}
C {sg13g2_pr/cap_cpara.sym} 620 -350 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 -320 0 0 {name=l25 lab=vss}
N 620 -380 680 -380 {}
T {follower to clock pair, 3 fF} 500 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 -90 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 -60 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 330 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {pair emitters and tail, 2 fF} 1080 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 -170 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 -140 0 1 {name=l27 lab=vss}
N 820 -200 880 -200 {}
C {sg13g2_pr/cap_cpara.sym} 1020 -170 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1020 -140 0 0 {name=l28 lab=vss}
N 1020 -200 1080 -200 {}
C {sg13g2_pr/cap_cpara.sym} 1060 -30 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1060 0 0 1 {name=l29 lab=vss}
