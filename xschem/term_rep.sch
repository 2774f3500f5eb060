v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1320 -200 -1340 -200 {}
N -1340 -200 -1340 -150 {}
N -1320 -100 -1340 -100 {}
N -1340 -100 -1340 -150 {}
N -1440 -150 -1360 -150 {}
N -1360 -150 -1340 -150 {}
N -1280 -170 -1280 -150 {}
N -1280 -150 -1280 -130 {}
N -1280 -150 -1240 -150 {}
N -1240 -150 -1240 -40 {}
N -1240 -40 -840 -40 {}
N -840 -40 -840 -100 {}
N -840 -100 -820 -100 {}
N -1020 -100 -1060 -100 {}
N -1060 -100 -1060 -20 {}
N -1060 -20 -1360 -20 {}
N -1360 -20 -1360 -150 {}
N -980 -220 -980 -190 {}
N -980 -190 -980 -130 {}
N -780 -220 -780 -160 {}
N -780 -160 -780 -130 {}
N -740 -250 -720 -250 {}
N -720 -250 -720 -190 {}
N -720 -190 -980 -190 {}
N -1020 -250 -1040 -250 {}
N -1040 -250 -1040 -160 {}
N -1040 -160 -780 -160 {}
N -200 -570 -200 -500 {}
N -200 -500 0 -500 {}
N 0 -500 250 -500 {}
N 250 -500 500 -500 {}
N 500 -500 750 -500 {}
N 750 -500 1000 -500 {}
N 1000 -500 1250 -500 {}
N 1250 -500 1400 -500 {}
N 0 -500 0 -470 {}
N 0 -410 0 -390 {}
N 0 -330 0 -310 {}
N 0 -250 0 -230 {}
N 0 -170 0 -150 {}
N 0 -90 0 -70 {}
N 0 -10 0 10 {}
N 0 70 0 90 {}
N 0 150 0 170 {}
N 0 230 0 250 {}
N 0 310 0 520 {}
N 250 -500 250 -470 {}
N 210 -440 190 -440 {}
N 250 -440 280 -440 {}
N 250 -410 250 -390 {}
N 250 -330 250 -310 {}
N 250 -250 250 -230 {}
N 250 -170 250 -150 {}
N 250 -90 250 -70 {}
N 250 -10 250 10 {}
N 250 70 250 90 {}
N 250 150 250 170 {}
N 250 230 250 250 {}
N 250 310 250 330 {}
N 250 390 250 520 {}
N 500 -500 500 -470 {}
N 460 -440 440 -440 {}
N 500 -440 530 -440 {}
N 500 -410 500 -390 {}
N 500 -330 500 -310 {}
N 500 -250 500 -230 {}
N 500 -170 500 -150 {}
N 500 -90 500 -70 {}
N 500 -10 500 10 {}
N 500 70 500 90 {}
N 500 150 500 170 {}
N 500 230 500 250 {}
N 500 310 500 330 {}
N 500 390 500 520 {}
N 750 -500 750 -470 {}
N 710 -440 690 -440 {}
N 750 -440 780 -440 {}
N 750 -410 750 -390 {}
N 750 -330 750 -310 {}
N 750 -250 750 -230 {}
N 750 -170 750 -150 {}
N 750 -90 750 -70 {}
N 750 -10 750 10 {}
N 750 70 750 90 {}
N 750 150 750 170 {}
N 750 230 750 250 {}
N 750 310 750 330 {}
N 750 390 750 520 {}
N 1000 -500 1000 -470 {}
N 960 -440 940 -440 {}
N 1000 -440 1030 -440 {}
N 1000 -410 1000 -390 {}
N 1000 -330 1000 -310 {}
N 1000 -250 1000 -230 {}
N 1000 -170 1000 -150 {}
N 1000 -90 1000 -70 {}
N 1000 -10 1000 10 {}
N 1000 70 1000 90 {}
N 1000 150 1000 170 {}
N 1000 230 1000 250 {}
N 1000 310 1000 330 {}
N 1000 390 1000 520 {}
N 1250 -500 1250 -470 {}
N 1210 -440 1190 -440 {}
N 1250 -440 1280 -440 {}
N 1250 -410 1250 -390 {}
N 1250 -330 1250 -310 {}
N 1250 -250 1250 -230 {}
N 1250 -170 1250 -150 {}
N 1250 -90 1250 -70 {}
N 1250 -10 1250 10 {}
N 1250 70 1250 90 {}
N 1250 150 1250 170 {}
N 1250 230 1250 250 {}
N 1250 310 1250 330 {}
N 1250 390 1250 520 {}
N 0 520 250 520 {}
N 250 520 500 520 {}
N 500 520 750 520 {}
N 750 520 1000 520 {}
N 1000 520 1250 520 {}
N 1250 520 1400 520 {}
N 1400 520 1520 520 {}
N 1520 520 1720 520 {}
N 1400 -500 1400 -500 {}
N 1400 520 1400 560 {}
N 1520 520 1520 570 {}
N 1520 570 1520 600 {}
N 1560 630 1560 570 {}
N 1560 570 1520 570 {}
N 1720 520 1720 570 {}
N 1720 570 1720 600 {}
N 1680 630 1680 570 {}
N 1680 570 1720 570 {}
N 1520 660 1520 700 {}
N 1520 700 1520 740 {}
N 1720 660 1720 700 {}
N 1720 700 1720 740 {}
N 1520 700 1720 700 {}
N 1560 770 1620 770 {}
N 1620 770 1680 770 {}
N 1620 770 1620 960 {}
N 1520 800 1520 850 {}
N 1720 800 1720 850 {}
N 1720 700 2060 700 {}
N 1880 700 1880 740 {}
N 2060 700 2060 740 {}
N 1620 940 2020 940 {}
N 1840 940 1840 770 {}
N 2020 940 2020 770 {}
N 1880 800 1880 850 {}
N 2060 800 2060 850 {}
C {ipin.sym} -1700 -700 0 0 {name=p1 lab=trim0}
C {ipin.sym} -1700 -660 0 0 {name=p2 lab=trim1}
C {ipin.sym} -1700 -620 0 0 {name=p3 lab=trim2}
C {ipin.sym} -1700 -580 0 0 {name=p4 lab=trim3}
C {ipin.sym} -1700 -540 0 0 {name=p5 lab=trim4}
C {ipin.sym} -1700 -500 0 0 {name=p6 lab=iref}
C {opin.sym} -1700 -460 0 0 {name=p7 lab=rtop}
C {opin.sym} -1700 -420 0 0 {name=p8 lab=rbot}
C {iopin.sym} -1700 -380 0 0 {name=p9 lab=vcc}
C {iopin.sym} -1700 -340 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1700 -300 0 0 {name=p11 lab=vss}
T {LEVEL SHIFTERS} -1400 -380 0 0 0.3 0.3 {}
T {the level shifter of term, one per trim bit (arrayed 4:0)} -1400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -200 0 0 {name=M1[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -100 0 0 {name=M2[4:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1280 -200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -1280 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -1280 -100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -1440 -150 0 0 {name=l5 lab=trim4,trim3,trim2,trim1,trim0}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -100 0 0 {name=M3[4:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -100 0 0 {name=M4[4:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -250 0 0 {name=M5[4:0] l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 -250 0 1 {name=M6[4:0] l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a set bit pulls gate low and turns its leg on} -1200 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -70 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -980 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -780 -70 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -780 -100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -980 -280 0 1 {name=l10 lab=vcc}
C {lab_pin.sym} -980 -250 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} -780 -280 0 0 {name=l12 lab=vcc}
C {lab_pin.sym} -780 -250 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} -720 -250 0 1 {name=l14 lab=gate[4:0]}
T {REPLICA LEGS} -300 -780 0 0 0.3 0.3 {}
T {Each leg is ten of the termination's resistor units in series behind one switch of a tenth of its conductance,} -300 -740 0 0 0.2 0.2 {}
T {so the replica is 10 x 50 ohm at the trimmed code.} -300 -720 0 0 0.2 0.2 {}
T {The 0.92 um switch has a tenth of the conductance of the 10 um switch in term within 3 % at every corner,} -300 1000 0 0 0.2 0.2 {}
T {the narrow-width gain taken out. Ten switches in series would leave floating nodes between them when off,} -300 1020 0 0 0.2 0.2 {}
T {and the operating point then fails at the slow corner.} -300 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -600 0 0 {name=R1 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -630 0 0 {name=l15 lab=vcc}
T {1 kohm at 400 uA puts rtop near VTT, so the switches see the gate drive of term,} -170 -620 0 0 0.2 0.2 {}
T {and near refhi of term_cmp at the trip, so its two input pairs work balanced} -170 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=R2[9] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R2[8] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=R2[7] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R2[6] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R2[5] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R2[4] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R2[3] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R2[2] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2[1] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R2[0] w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {fixed leg, 800 ohm} 20 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 230 -440 0 0 {name=M10 l=0.45u w=0.92u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 250 -360 0 0 {name=R10[9] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 -280 0 0 {name=R10[8] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 -200 0 0 {name=R10[7] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 -120 0 0 {name=R10[6] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 -40 0 0 {name=R10[5] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 40 0 0 {name=R10[4] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 120 0 0 {name=R10[3] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 200 0 0 {name=R10[2] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 280 0 0 {name=R10[1] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 360 0 0 {name=R10[0] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 190 -440 0 0 {name=l16 lab=gate[0]}
C {lab_pin.sym} 280 -440 0 1 {name=l17 lab=vcc}
T {bit 0: 1 unit wide} 290 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -440 0 0 {name=M11 l=0.45u w=0.92u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 -360 0 0 {name=R11[9] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/rppd.sym} 500 -280 0 0 {name=R11[8] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=R11[7] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=R11[6] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/rppd.sym} 500 -40 0 0 {name=R11[5] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=R11[4] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/rppd.sym} 500 120 0 0 {name=R11[3] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R11[2] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/rppd.sym} 500 280 0 0 {name=R11[1] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/rppd.sym} 500 360 0 0 {name=R11[0] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 440 -440 0 0 {name=l18 lab=gate[1]}
C {lab_pin.sym} 530 -440 0 1 {name=l19 lab=vcc}
T {bit 1: 2 units wide} 540 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 730 -440 0 0 {name=M12 l=0.45u w=0.92u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 750 -360 0 0 {name=R12[9] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 750 -280 0 0 {name=R12[8] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 750 -200 0 0 {name=R12[7] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 750 -120 0 0 {name=R12[6] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 750 -40 0 0 {name=R12[5] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 750 40 0 0 {name=R12[4] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 750 120 0 0 {name=R12[3] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 750 200 0 0 {name=R12[2] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 750 280 0 0 {name=R12[1] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 750 360 0 0 {name=R12[0] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 690 -440 0 0 {name=l20 lab=gate[2]}
C {lab_pin.sym} 780 -440 0 1 {name=l21 lab=vcc}
T {bit 2: 4 units wide} 790 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -440 0 0 {name=M13 l=0.45u w=0.92u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 -360 0 0 {name=R13[9] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/rppd.sym} 1000 -280 0 0 {name=R13[8] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=R13[7] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/rppd.sym} 1000 -120 0 0 {name=R13[6] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/rppd.sym} 1000 -40 0 0 {name=R13[5] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/rppd.sym} 1000 40 0 0 {name=R13[4] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/rppd.sym} 1000 120 0 0 {name=R13[3] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R13[2] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/rppd.sym} 1000 280 0 0 {name=R13[1] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/rppd.sym} 1000 360 0 0 {name=R13[0] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 940 -440 0 0 {name=l22 lab=gate[3]}
C {lab_pin.sym} 1030 -440 0 1 {name=l23 lab=vcc}
T {bit 3: 8 units wide} 1040 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 -440 0 0 {name=M14 l=0.45u w=0.92u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1250 -360 0 0 {name=R14[9] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/rppd.sym} 1250 -280 0 0 {name=R14[8] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/rppd.sym} 1250 -200 0 0 {name=R14[7] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/rppd.sym} 1250 -120 0 0 {name=R14[6] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/rppd.sym} 1250 -40 0 0 {name=R14[5] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/rppd.sym} 1250 40 0 0 {name=R14[4] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/rppd.sym} 1250 120 0 0 {name=R14[3] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/rppd.sym} 1250 200 0 0 {name=R14[2] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/rppd.sym} 1250 280 0 0 {name=R14[1] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/rppd.sym} 1250 360 0 0 {name=R14[0] w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1190 -440 0 0 {name=l24 lab=gate[4]}
C {lab_pin.sym} 1280 -440 0 1 {name=l25 lab=vcc}
T {bit 4: 16 units wide} 1290 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -470 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 -440 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1400 -500 0 1 {name=l27 lab=rtop}
T {rail across the six legs, about 150 um of Metal2} 1430 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 590 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 620 0 1 {name=l28 lab=vss}
T {CURRENT COPIES} 1500 410 0 0 0.3 0.3 {}
C {lab_pin.sym} 1720 520 0 1 {name=l29 lab=rbot}
C {sg13g2_pr/npn13G2.sym} 1540 630 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1700 630 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 630 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1720 630 0 1 {name=l31 lab=vss}
T {diodes drop one Vbe, so the copies work at about the Vce of the bias} 1760 610 0 0 0.2 0.2 {}
T {diode. Without them the Early effect adds 2 % to the replica current.} 1760 630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1540 770 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1700 770 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 960 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 1520 770 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1720 770 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1520 880 0 0 {name=R20 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1720 880 0 0 {name=R21 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 910 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1720 910 0 1 {name=l36 lab=vss}
T {each a copy of the IREF diode in bias (same npn and emitter resistor). Four in parallel} 2120 770 0 0 0.2 0.2 {}
T {give 400 uA and 200 mV across the replica at 50 ohm, and average their Vbe mismatch} 2120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1860 770 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1880 770 0 1 {name=l37 lab=vss}
C {sg13g2_pr/rppd.sym} 1880 880 0 0 {name=R22 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 910 0 1 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2040 770 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2060 770 0 1 {name=l39 lab=vss}
C {sg13g2_pr/rppd.sym} 2060 880 0 0 {name=R23 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 910 0 1 {name=l40 lab=vss}
