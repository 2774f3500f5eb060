v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=dp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -600 80 0 0 {name=p3 lab=ckp}
C {ipin.sym} -600 120 0 0 {name=p4 lab=ckn}
C {opin.sym} -600 160 0 0 {name=p5 lab=qp}
C {opin.sym} -600 200 0 0 {name=p6 lab=qn}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vcc}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vss}
C {ipin.sym} -600 320 0 0 {name=p9 lab=vbn}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1.0e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=qn}
T {600 ohm for 300 mV at 0.5 mA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=1.0e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=qp}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=qn}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=track}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {track pair} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=qp}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=track}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=qn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {hold pair, cross-coupled} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=qp}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=track}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vss}
T {clock pair, base one Vbe below vcc} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=hold}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=degen}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vss}
T {one unit tail, 0.5 mA} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R3 w=1.0e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l33 lab=degen}
C {lab_pin.sym} 900 330 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l35 lab=qp}
C {lab_pin.sym} 1200 330 0 0 {name=l36 lab=vss}
T {output wire and next stage, 4 fF} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l37 lab=qn}
C {lab_pin.sym} 1500 330 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=track}
C {lab_pin.sym} 0 630 0 0 {name=l40 lab=vss}
T {emitter nodes, 2 fF} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l41 lab=hold}
C {lab_pin.sym} 300 630 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 600 630 0 0 {name=l44 lab=vss}
