v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=rxp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=rxn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=trim4}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
T {VTT DIVIDER AND DECOUPLING} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vtt}
T {1 kohm over 4 kohm gives 0.8 vcc, vcc - 0.5 V at typical} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2 w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l3 lab=vtt}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=vtt}
C {lab_pin.sym} 1000 30 0 1 {name=l6 lab=vss}
T {about 8 pF, vtt is only a common-mode node} 1060 -10 0 0 0.2 0.2 {}
T {FIXED LEGS} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=4e-6 l=0.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l7 lab=rxp}
C {lab_pin.sym} 0 230 0 1 {name=l8 lab=vtt}
T {65 ohm with every trim bit off} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R4 w=4e-6 l=0.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l9 lab=rxn}
C {lab_pin.sym} 500 230 0 1 {name=l10 lab=vtt}
T {TRIM LEGS} 0 340 0 0 0.3 0.3 {}
T {Off switches still load the pad through their legs, about 90 fF at 5 GHz at code 12.} 0 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l11 lab=rxp}
C {lab_pin.sym} 0 430 0 1 {name=l12 lab=legp0}
T {unit leg 1.8 kohm, 2.7 kohm with its switch, bit k has 2^k units} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l13 lab=legp0}
C {lab_pin.sym} 480 400 0 0 {name=l14 lab=gate0}
C {lab_pin.sym} 520 370 0 1 {name=l15 lab=vtt}
C {lab_pin.sym} 520 400 0 1 {name=l16 lab=vcc}
T {about 0.9 kohm on, its gate swings 0 to vcc} 560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l17 lab=legp0}
C {lab_pin.sym} 1000 430 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R6 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1500 370 0 1 {name=l19 lab=rxp}
C {lab_pin.sym} 1500 430 0 1 {name=l20 lab=legp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=M2 l=0.45u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l21 lab=legp1}
C {lab_pin.sym} 1980 400 0 0 {name=l22 lab=gate1}
C {lab_pin.sym} 2020 370 0 1 {name=l23 lab=vtt}
C {lab_pin.sym} 2020 400 0 1 {name=l24 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 2500 400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 370 0 1 {name=l25 lab=legp1}
C {lab_pin.sym} 2500 430 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R7 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 570 0 1 {name=l27 lab=rxp}
C {lab_pin.sym} 0 630 0 1 {name=l28 lab=legp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=M3 l=0.45u w=10u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l29 lab=legp2}
C {lab_pin.sym} 480 600 0 0 {name=l30 lab=gate2}
C {lab_pin.sym} 520 570 0 1 {name=l31 lab=vtt}
C {lab_pin.sym} 520 600 0 1 {name=l32 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l33 lab=legp2}
C {lab_pin.sym} 1000 630 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=R8 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1500 570 0 1 {name=l35 lab=rxp}
C {lab_pin.sym} 1500 630 0 1 {name=l36 lab=legp3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=M4 l=0.45u w=10u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l37 lab=legp3}
C {lab_pin.sym} 1980 600 0 0 {name=l38 lab=gate3}
C {lab_pin.sym} 2020 570 0 1 {name=l39 lab=vtt}
C {lab_pin.sym} 2020 600 0 1 {name=l40 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 2500 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 570 0 1 {name=l41 lab=legp3}
C {lab_pin.sym} 2500 630 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R9 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 0 770 0 1 {name=l43 lab=rxp}
C {lab_pin.sym} 0 830 0 1 {name=l44 lab=legp4}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=M5 l=0.45u w=10u ng=2 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=l45 lab=legp4}
C {lab_pin.sym} 480 800 0 0 {name=l46 lab=gate4}
C {lab_pin.sym} 520 770 0 1 {name=l47 lab=vtt}
C {lab_pin.sym} 520 800 0 1 {name=l48 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l49 lab=legp4}
C {lab_pin.sym} 1000 830 0 1 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=R10 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 1 {name=l51 lab=rxn}
C {lab_pin.sym} 1500 830 0 1 {name=l52 lab=legn0}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=M6 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l53 lab=legn0}
C {lab_pin.sym} 1980 800 0 0 {name=l54 lab=gate0}
C {lab_pin.sym} 2020 770 0 1 {name=l55 lab=vtt}
C {lab_pin.sym} 2020 800 0 1 {name=l56 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 2500 800 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 770 0 1 {name=l57 lab=legn0}
C {lab_pin.sym} 2500 830 0 1 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R11 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 970 0 1 {name=l59 lab=rxn}
C {lab_pin.sym} 0 1030 0 1 {name=l60 lab=legn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1000 0 0 {name=M7 l=0.45u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l61 lab=legn1}
C {lab_pin.sym} 480 1000 0 0 {name=l62 lab=gate1}
C {lab_pin.sym} 520 970 0 1 {name=l63 lab=vtt}
C {lab_pin.sym} 520 1000 0 1 {name=l64 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l65 lab=legn1}
C {lab_pin.sym} 1000 1030 0 1 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=R12 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1500 970 0 1 {name=l67 lab=rxn}
C {lab_pin.sym} 1500 1030 0 1 {name=l68 lab=legn2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1000 0 0 {name=M8 l=0.45u w=10u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l69 lab=legn2}
C {lab_pin.sym} 1980 1000 0 0 {name=l70 lab=gate2}
C {lab_pin.sym} 2020 970 0 1 {name=l71 lab=vtt}
C {lab_pin.sym} 2020 1000 0 1 {name=l72 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 2500 1000 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 970 0 1 {name=l73 lab=legn2}
C {lab_pin.sym} 2500 1030 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R13 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 0 1170 0 1 {name=l75 lab=rxn}
C {lab_pin.sym} 0 1230 0 1 {name=l76 lab=legn3}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1200 0 0 {name=M9 l=0.45u w=10u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l77 lab=legn3}
C {lab_pin.sym} 480 1200 0 0 {name=l78 lab=gate3}
C {lab_pin.sym} 520 1170 0 1 {name=l79 lab=vtt}
C {lab_pin.sym} 520 1200 0 1 {name=l80 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l81 lab=legn3}
C {lab_pin.sym} 1000 1230 0 1 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=R14 w=0.5e-6 l=3.17e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1500 1170 0 1 {name=l83 lab=rxn}
C {lab_pin.sym} 1500 1230 0 1 {name=l84 lab=legn4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=M10 l=0.45u w=10u ng=2 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l85 lab=legn4}
C {lab_pin.sym} 1980 1200 0 0 {name=l86 lab=gate4}
C {lab_pin.sym} 2020 1170 0 1 {name=l87 lab=vtt}
C {lab_pin.sym} 2020 1200 0 1 {name=l88 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 2500 1200 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 1 {name=l89 lab=legn4}
C {lab_pin.sym} 2500 1230 0 1 {name=l90 lab=vss}
T {LEVEL SHIFTERS} 0 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l91 lab=trimb0}
C {lab_pin.sym} -20 1400 0 0 {name=l92 lab=trim0}
C {lab_pin.sym} 20 1370 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l95 lab=trimb0}
C {lab_pin.sym} 480 1400 0 0 {name=l96 lab=trim0}
C {lab_pin.sym} 520 1430 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 520 1400 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l99 lab=gate0}
C {lab_pin.sym} 980 1400 0 0 {name=l100 lab=trim0}
C {lab_pin.sym} 1020 1430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1020 1400 0 1 {name=l102 lab=vss}
T {pulls the switch gate low when the bit is set} 1060 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l103 lab=gateb0}
C {lab_pin.sym} 1480 1400 0 0 {name=l104 lab=trimb0}
C {lab_pin.sym} 1520 1430 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 0 {name=M15 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l107 lab=gate0}
C {lab_pin.sym} 1980 1400 0 0 {name=l108 lab=gateb0}
C {lab_pin.sym} 2020 1370 0 1 {name=l109 lab=vcc}
C {lab_pin.sym} 2020 1400 0 1 {name=l110 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1400 0 0 {name=M16 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1430 0 1 {name=l111 lab=gateb0}
C {lab_pin.sym} 2480 1400 0 0 {name=l112 lab=gate0}
C {lab_pin.sym} 2520 1370 0 1 {name=l113 lab=vcc}
C {lab_pin.sym} 2520 1400 0 1 {name=l114 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l115 lab=trimb1}
C {lab_pin.sym} -20 1600 0 0 {name=l116 lab=trim1}
C {lab_pin.sym} 20 1570 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l119 lab=trimb1}
C {lab_pin.sym} 480 1600 0 0 {name=l120 lab=trim1}
C {lab_pin.sym} 520 1630 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 520 1600 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1600 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l123 lab=gate1}
C {lab_pin.sym} 980 1600 0 0 {name=l124 lab=trim1}
C {lab_pin.sym} 1020 1630 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1020 1600 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1600 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l127 lab=gateb1}
C {lab_pin.sym} 1480 1600 0 0 {name=l128 lab=trimb1}
C {lab_pin.sym} 1520 1630 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1520 1600 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1600 0 0 {name=M21 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l131 lab=gate1}
C {lab_pin.sym} 1980 1600 0 0 {name=l132 lab=gateb1}
C {lab_pin.sym} 2020 1570 0 1 {name=l133 lab=vcc}
C {lab_pin.sym} 2020 1600 0 1 {name=l134 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1600 0 0 {name=M22 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1630 0 1 {name=l135 lab=gateb1}
C {lab_pin.sym} 2480 1600 0 0 {name=l136 lab=gate1}
C {lab_pin.sym} 2520 1570 0 1 {name=l137 lab=vcc}
C {lab_pin.sym} 2520 1600 0 1 {name=l138 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l139 lab=trimb2}
C {lab_pin.sym} -20 1800 0 0 {name=l140 lab=trim2}
C {lab_pin.sym} 20 1770 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l143 lab=trimb2}
C {lab_pin.sym} 480 1800 0 0 {name=l144 lab=trim2}
C {lab_pin.sym} 520 1830 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1800 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l147 lab=gate2}
C {lab_pin.sym} 980 1800 0 0 {name=l148 lab=trim2}
C {lab_pin.sym} 1020 1830 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1800 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l151 lab=gateb2}
C {lab_pin.sym} 1480 1800 0 0 {name=l152 lab=trimb2}
C {lab_pin.sym} 1520 1830 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=M27 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l155 lab=gate2}
C {lab_pin.sym} 1980 1800 0 0 {name=l156 lab=gateb2}
C {lab_pin.sym} 2020 1770 0 1 {name=l157 lab=vcc}
C {lab_pin.sym} 2020 1800 0 1 {name=l158 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1800 0 0 {name=M28 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1830 0 1 {name=l159 lab=gateb2}
C {lab_pin.sym} 2480 1800 0 0 {name=l160 lab=gate2}
C {lab_pin.sym} 2520 1770 0 1 {name=l161 lab=vcc}
C {lab_pin.sym} 2520 1800 0 1 {name=l162 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l163 lab=trimb3}
C {lab_pin.sym} -20 2000 0 0 {name=l164 lab=trim3}
C {lab_pin.sym} 20 1970 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l167 lab=trimb3}
C {lab_pin.sym} 480 2000 0 0 {name=l168 lab=trim3}
C {lab_pin.sym} 520 2030 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 520 2000 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2000 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l171 lab=gate3}
C {lab_pin.sym} 980 2000 0 0 {name=l172 lab=trim3}
C {lab_pin.sym} 1020 2030 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1020 2000 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2000 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l175 lab=gateb3}
C {lab_pin.sym} 1480 2000 0 0 {name=l176 lab=trimb3}
C {lab_pin.sym} 1520 2030 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1520 2000 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2000 0 0 {name=M33 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 1 {name=l179 lab=gate3}
C {lab_pin.sym} 1980 2000 0 0 {name=l180 lab=gateb3}
C {lab_pin.sym} 2020 1970 0 1 {name=l181 lab=vcc}
C {lab_pin.sym} 2020 2000 0 1 {name=l182 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 2000 0 0 {name=M34 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2030 0 1 {name=l183 lab=gateb3}
C {lab_pin.sym} 2480 2000 0 0 {name=l184 lab=gate3}
C {lab_pin.sym} 2520 1970 0 1 {name=l185 lab=vcc}
C {lab_pin.sym} 2520 2000 0 1 {name=l186 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l187 lab=trimb4}
C {lab_pin.sym} -20 2200 0 0 {name=l188 lab=trim4}
C {lab_pin.sym} 20 2170 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l191 lab=trimb4}
C {lab_pin.sym} 480 2200 0 0 {name=l192 lab=trim4}
C {lab_pin.sym} 520 2230 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 520 2200 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2200 0 0 {name=M37 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l195 lab=gate4}
C {lab_pin.sym} 980 2200 0 0 {name=l196 lab=trim4}
C {lab_pin.sym} 1020 2230 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1020 2200 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2200 0 0 {name=M38 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l199 lab=gateb4}
C {lab_pin.sym} 1480 2200 0 0 {name=l200 lab=trimb4}
C {lab_pin.sym} 1520 2230 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1520 2200 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2200 0 0 {name=M39 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2230 0 1 {name=l203 lab=gate4}
C {lab_pin.sym} 1980 2200 0 0 {name=l204 lab=gateb4}
C {lab_pin.sym} 2020 2170 0 1 {name=l205 lab=vcc}
C {lab_pin.sym} 2020 2200 0 1 {name=l206 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 2200 0 0 {name=M40 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2230 0 1 {name=l207 lab=gateb4}
C {lab_pin.sym} 2480 2200 0 0 {name=l208 lab=gate4}
C {lab_pin.sym} 2520 2170 0 1 {name=l209 lab=vcc}
C {lab_pin.sym} 2520 2200 0 1 {name=l210 lab=vcc}
T {WIRE LOADS} 0 2340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l211 lab=rxp}
C {lab_pin.sym} 0 2430 0 1 {name=l212 lab=vss}
T {pad to legs, about 100 um of Metal3} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2400 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l213 lab=rxn}
C {lab_pin.sym} 500 2430 0 1 {name=l214 lab=vss}
