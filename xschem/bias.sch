v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 140 -40 140 {}
N 20 170 20 140 {}
N 20 140 -40 140 {}
N -40 140 -40 200 {}
N -40 200 -20 200 {}
N 20 140 120 140 {}
N 120 140 120 200 {}
N 120 200 180 200 {}
N 20 230 20 270 {}
N 20 330 20 420 {}
N 220 230 220 270 {}
N 220 330 220 420 {}
N 220 -30 220 -120 {}
N 420 -30 420 -120 {}
N 220 30 220 60 {}
N 220 60 220 170 {}
N 180 0 160 0 {}
N 160 0 160 60 {}
N 160 60 220 60 {}
N 220 60 300 60 {}
N 300 60 300 0 {}
N 300 0 380 0 {}
N 420 30 420 100 {}
N 420 100 420 110 {}
N 420 230 420 270 {}
N 420 330 420 420 {}
N 420 100 340 100 {}
N 340 100 340 240 {}
N 340 240 340 270 {}
N 340 240 280 240 {}
N 280 240 280 270 {}
N 340 330 340 340 {}
N 340 400 340 420 {}
N 280 330 280 420 {}
N 420 100 560 100 {}
N 560 100 760 100 {}
N 800 70 800 -120 {}
N 800 130 800 260 {}
N 800 260 800 270 {}
N 800 330 800 420 {}
N 460 200 460 260 {}
N 460 260 640 260 {}
N 640 260 800 260 {}
N 800 260 980 260 {}
N 980 260 980 270 {}
N 980 260 1060 260 {}
N 980 330 980 420 {}
N 560 -50 560 -120 {}
N 560 10 560 100 {}
N 700 -100 700 -120 {}
N 700 -40 700 -20 {}
N 700 -20 700 10 {}
N 700 -20 640 -20 {}
N 640 -20 600 -20 {}
N 660 40 640 40 {}
N 640 40 640 -20 {}
N 700 70 700 140 {}
N 660 170 640 170 {}
N 640 170 640 260 {}
N 700 200 700 300 {}
N 700 360 700 420 {}
N -60 -120 220 -120 {}
N 220 -120 420 -120 {}
N 420 -120 560 -120 {}
N 560 -120 700 -120 {}
N 700 -120 800 -120 {}
N -60 420 20 420 {}
N 20 420 220 420 {}
N 220 420 280 420 {}
N 280 420 340 420 {}
N 340 420 420 420 {}
N 420 420 700 420 {}
N 700 420 800 420 {}
N 800 420 980 420 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=R1 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=R2 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=0.5u w=10.25u ng=2 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 440 200 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R3 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 140 0 0 {name=RC w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 340 300 0 0 {name=C1 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 370 0 0 {name=RZ w=1e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 280 300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 780 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R4 w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 980 300 0 0 {name=C2 model=cap_cmim w=53e-6 l=53e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 580 -20 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 700 -70 0 0 {name=R5 w=1e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 680 40 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 680 170 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 700 330 0 0 {name=R6 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 200 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vcc}
C {lab_pin.sym} 420 200 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 800 100 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 560 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 700 40 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 700 170 0 1 {name=l9 lab=vss}
C {lab_wire.sym} 300 60 0 0 {name=w1 lab=copy}
C {lab_wire.sym} 340 100 0 0 {name=w2 lab=unit_c}
C {lab_wire.sym} 640 -20 0 0 {name=w3 lab=su}
C {lab_wire.sym} 700 120 0 0 {name=w4 lab=su_c}
C {lab_wire.sym} 700 250 0 0 {name=w5 lab=su_e}
C {ipin.sym} -100 140 0 0 {name=p1 lab=iref}
C {opin.sym} 1060 260 0 0 {name=p2 lab=vbn}
C {iopin.sym} -60 -120 0 1 {name=p3 lab=vcc}
C {iopin.sym} -60 420 0 1 {name=p4 lab=vss}
T {IREF 100 uA diode, same geometry as Q2} 60 190 0 0 0.2 0.2 {}
T {short and small: the gates must slew within a few ns at power-up} 240 -60 0 0 0.2 0.2 {}
T {ratio 5.125, 513 uA: a unit CML tail carries 500 uA at typ} 440 -90 0 0 0.2 0.2 {}
T {the unit tail itself, sets vbn} 470 300 0 0 0.2 0.2 {}
T {RC: 1.6 kohm puts Q3 at a CML tail's Vce (about 1 V),
so it heats as the tails do and vbn tracks them from power-up} 440 120 0 0 0.2 0.2 {}
T {supplies the base current of every tail} 820 60 0 0 0.2 0.2 {}
T {about 3 kohm, keeps the helper on} 820 300 0 0 0.2 0.2 {}
T {C1: dominant pole on the helper base, about 0.45 pF. RZ, about 0.65 kohm, puts a zero near the vbn pole,
so the loop settles within 0.5 % about 2 ns after the supply ramp without ringing} 120 470 0 0 0.2 0.2 {}
T {C3: 50 um of Metal2} 120 520 0 0 0.2 0.2 {}
T {vbn decoupling, about 4.2 pF:
6.3 ohm at 5 GHz with the tails} 1000 300 0 0 0.2 0.2 {}
T {REFERENCE MIRROR AND PMOS GAIN OF FIVE} -60 -200 0 0 0.3 0.3 {}
T {UNIT TAIL, BETA HELPER AND COMPENSATION} 440 440 0 0 0.3 0.3 {}
T {START-UP} 560 -170 0 0 0.3 0.3 {}
T {about 19 kohm of rppd, 5.5 times R6: Q7's current times R5 then tracks over corners,
so Q7 stays active (Vce at least 0.4 V) and Q5 reverse biased} 720 -110 0 0 0.2 0.2 {}
T {lifts unit_c to VCC - Vbe at power-up, off once started} 600 -60 0 0 0.2 0.2 {}
T {floor on su, keeps Q5's reverse Vbe under 1 V} 720 30 0 0 0.2 0.2 {}
T {pulls su down as vbn nears its value} 720 160 0 0 0.2 0.2 {}
T {about 3.4 kohm, 46 to 58 uA once started} 720 330 0 0 0.2 0.2 {}
