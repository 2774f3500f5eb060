v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 420 0 0 0 {name=p1 lab=rxp}
C {ipin.sym} 420 100 0 0 {name=p2 lab=rxn}
C {ipin.sym} -900 500 0 0 {name=p3 lab=trim0}
C {ipin.sym} -900 880 0 0 {name=p4 lab=trim1}
C {ipin.sym} -900 1260 0 0 {name=p5 lab=trim2}
C {ipin.sym} -900 1640 0 0 {name=p6 lab=trim3}
C {ipin.sym} -900 2020 0 0 {name=p7 lab=trim4}
C {iopin.sym} -900 -400 0 0 {name=p8 lab=vcc}
C {iopin.sym} -900 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -900 -320 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -380 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -280 0 0 {name=R2 w=1e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 -60 2 0 {name=R3 w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 -60 2 0 {name=R4 w=4e-6 l=0.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 -60 2 0 {name=R5 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -180 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 980 -90 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 -60 2 0 {name=R6 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -180 0 0 {name=M2 l=0.45u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 -90 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1340 -60 2 0 {name=R7 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -180 0 0 {name=M3 l=0.45u w=10u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1420 -90 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 -60 2 0 {name=R8 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -180 0 0 {name=M4 l=0.45u w=10u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1640 -90 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1780 -60 2 0 {name=R9 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -180 0 0 {name=M5 l=0.45u w=10u ng=2 m=16 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1860 -90 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2300 -60 2 0 {name=R10 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -180 0 0 {name=M6 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2380 -90 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2520 -60 2 0 {name=R11 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -180 0 0 {name=M7 l=0.45u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2600 -90 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2740 -60 2 0 {name=R12 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -180 0 0 {name=M8 l=0.45u w=10u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2820 -90 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2960 -60 2 0 {name=R13 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -180 0 0 {name=M9 l=0.45u w=10u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3040 -90 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3180 -60 2 0 {name=R14 w=0.5e-6 l=1.73e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 -180 0 0 {name=M10 l=0.45u w=10u ng=2 m=16 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3260 -90 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 450 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 550 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 550 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 550 0 1 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 350 0 0 {name=M15 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 350 0 1 {name=M16 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 830 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 930 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 930 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 930 0 1 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 730 0 0 {name=M21 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 730 0 1 {name=M22 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1210 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1310 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1310 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 1310 0 1 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 1110 0 0 {name=M27 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 1110 0 1 {name=M28 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1590 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1690 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1690 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 1690 0 1 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 1490 0 0 {name=M33 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 1490 0 1 {name=M34 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1970 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 2070 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 2070 0 0 {name=M37 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 2070 0 1 {name=M38 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 1870 0 0 {name=M39 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 1870 0 1 {name=M40 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 30 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 130 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
T {VTT DIVIDER AND DECOUPLING} 100 -480 0 0 0.3 0.3 {}
C {lab_pin.sym} 200 -410 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 200 -250 0 0 {name=l2 lab=vss}
T {1 kohm over 4 kohm gives 0.8 vcc, vcc - 0.5 V at typical} 220 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -270 0 0 {name=l3 lab=vss}
T {about 8 pF, vtt is only a common-mode node} 420 -300 0 0 0.2 0.2 {}
T {FIXED AND TRIM LEGS} 700 -520 0 0 0.3 0.3 {}
T {A trim leg is a unit resistor behind a switch, and bit k has 2^k units in parallel.} 700 -490 0 0 0.2 0.2 {}
T {Off switches still load the pad through their legs, about 100 fF at 5 GHz at code 14.} 700 -470 0 0 0.2 0.2 {}
C {lab_wire.sym} 600 -330 0 0 {name=l4 lab=vtt}
C {lab_pin.sym} 860 -180 0 0 {name=l5 lab=gate0}
C {lab_pin.sym} 900 -180 0 1 {name=l6 lab=vcc}
C {lab_pin.sym} 980 -60 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 900 -120 0 1 {name=l8 lab=legp0}
C {lab_pin.sym} 1080 -180 0 0 {name=l9 lab=gate1}
C {lab_pin.sym} 1120 -180 0 1 {name=l10 lab=vcc}
C {lab_pin.sym} 1200 -60 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 1120 -120 0 1 {name=l12 lab=legp1}
C {lab_pin.sym} 1300 -180 0 0 {name=l13 lab=gate2}
C {lab_pin.sym} 1340 -180 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} 1420 -60 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 1340 -120 0 1 {name=l16 lab=legp2}
C {lab_pin.sym} 1520 -180 0 0 {name=l17 lab=gate3}
C {lab_pin.sym} 1560 -180 0 1 {name=l18 lab=vcc}
C {lab_pin.sym} 1640 -60 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 1560 -120 0 1 {name=l20 lab=legp3}
C {lab_pin.sym} 1740 -180 0 0 {name=l21 lab=gate4}
C {lab_pin.sym} 1780 -180 0 1 {name=l22 lab=vcc}
C {lab_pin.sym} 1860 -60 0 1 {name=l23 lab=vss}
C {lab_wire.sym} 1780 -120 0 1 {name=l24 lab=legp4}
C {lab_pin.sym} 2260 -180 0 0 {name=l25 lab=gate0}
C {lab_pin.sym} 2300 -180 0 1 {name=l26 lab=vcc}
C {lab_pin.sym} 2380 -60 0 1 {name=l27 lab=vss}
C {lab_wire.sym} 2300 -120 0 1 {name=l28 lab=legn0}
C {lab_pin.sym} 2480 -180 0 0 {name=l29 lab=gate1}
C {lab_pin.sym} 2520 -180 0 1 {name=l30 lab=vcc}
C {lab_pin.sym} 2600 -60 0 1 {name=l31 lab=vss}
C {lab_wire.sym} 2520 -120 0 1 {name=l32 lab=legn1}
C {lab_pin.sym} 2700 -180 0 0 {name=l33 lab=gate2}
C {lab_pin.sym} 2740 -180 0 1 {name=l34 lab=vcc}
C {lab_pin.sym} 2820 -60 0 1 {name=l35 lab=vss}
C {lab_wire.sym} 2740 -120 0 1 {name=l36 lab=legn2}
C {lab_pin.sym} 2920 -180 0 0 {name=l37 lab=gate3}
C {lab_pin.sym} 2960 -180 0 1 {name=l38 lab=vcc}
C {lab_pin.sym} 3040 -60 0 1 {name=l39 lab=vss}
C {lab_wire.sym} 2960 -120 0 1 {name=l40 lab=legn3}
C {lab_pin.sym} 3140 -180 0 0 {name=l41 lab=gate4}
C {lab_pin.sym} 3180 -180 0 1 {name=l42 lab=vcc}
C {lab_pin.sym} 3260 -60 0 1 {name=l43 lab=vss}
C {lab_wire.sym} 3180 -120 0 1 {name=l44 lab=legn4}
T {about 80 ohm, every bit off} 720 -60 0 0 0.2 0.2 {}
T {unit 1.0 kohm, 1.9 kohm with its switch} 920 20 0 0 0.2 0.2 {}
T {switch about 0.9 kohm on} 920 -250 0 0 0.2 0.2 {}
T {LEVEL SHIFTERS} -900 220 0 0 0.3 0.3 {}
T {One for each trim bit. A set bit pulls gate low, which turns both of its switches on.} -900 250 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 420 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -780 450 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} -780 580 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -780 550 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -480 580 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -480 550 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -280 580 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -280 550 0 0 {name=l52 lab=vss}
C {lab_wire.sym} -700 500 0 1 {name=l53 lab=trimb0}
C {lab_pin.sym} -480 320 0 1 {name=l54 lab=vcc}
C {lab_pin.sym} -480 350 0 1 {name=l55 lab=vcc}
C {lab_pin.sym} -280 320 0 0 {name=l56 lab=vcc}
C {lab_pin.sym} -280 350 0 0 {name=l57 lab=vcc}
C {lab_wire.sym} -280 490 0 1 {name=l58 lab=gateb0}
C {lab_pin.sym} -380 490 0 1 {name=l59 lab=gate0}
C {lab_pin.sym} -780 800 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -780 830 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -780 960 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -780 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -480 960 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -480 930 0 1 {name=l65 lab=vss}
C {lab_pin.sym} -280 960 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -280 930 0 0 {name=l67 lab=vss}
C {lab_wire.sym} -700 880 0 1 {name=l68 lab=trimb1}
C {lab_pin.sym} -480 700 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} -480 730 0 1 {name=l70 lab=vcc}
C {lab_pin.sym} -280 700 0 0 {name=l71 lab=vcc}
C {lab_pin.sym} -280 730 0 0 {name=l72 lab=vcc}
C {lab_wire.sym} -280 870 0 1 {name=l73 lab=gateb1}
C {lab_pin.sym} -380 870 0 1 {name=l74 lab=gate1}
C {lab_pin.sym} -780 1180 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -780 1210 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} -780 1340 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -780 1310 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -480 1340 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -480 1310 0 1 {name=l80 lab=vss}
C {lab_pin.sym} -280 1340 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -280 1310 0 0 {name=l82 lab=vss}
C {lab_wire.sym} -700 1260 0 1 {name=l83 lab=trimb2}
C {lab_pin.sym} -480 1080 0 1 {name=l84 lab=vcc}
C {lab_pin.sym} -480 1110 0 1 {name=l85 lab=vcc}
C {lab_pin.sym} -280 1080 0 0 {name=l86 lab=vcc}
C {lab_pin.sym} -280 1110 0 0 {name=l87 lab=vcc}
C {lab_wire.sym} -280 1250 0 1 {name=l88 lab=gateb2}
C {lab_pin.sym} -380 1250 0 1 {name=l89 lab=gate2}
C {lab_pin.sym} -780 1560 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} -780 1590 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -780 1720 0 1 {name=l92 lab=vss}
C {lab_pin.sym} -780 1690 0 1 {name=l93 lab=vss}
C {lab_pin.sym} -480 1720 0 1 {name=l94 lab=vss}
C {lab_pin.sym} -480 1690 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -280 1720 0 0 {name=l96 lab=vss}
C {lab_pin.sym} -280 1690 0 0 {name=l97 lab=vss}
C {lab_wire.sym} -700 1640 0 1 {name=l98 lab=trimb3}
C {lab_pin.sym} -480 1460 0 1 {name=l99 lab=vcc}
C {lab_pin.sym} -480 1490 0 1 {name=l100 lab=vcc}
C {lab_pin.sym} -280 1460 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} -280 1490 0 0 {name=l102 lab=vcc}
C {lab_wire.sym} -280 1630 0 1 {name=l103 lab=gateb3}
C {lab_pin.sym} -380 1630 0 1 {name=l104 lab=gate3}
C {lab_pin.sym} -780 1940 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -780 1970 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} -780 2100 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -780 2070 0 1 {name=l108 lab=vss}
C {lab_pin.sym} -480 2100 0 1 {name=l109 lab=vss}
C {lab_pin.sym} -480 2070 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -280 2100 0 0 {name=l111 lab=vss}
C {lab_pin.sym} -280 2070 0 0 {name=l112 lab=vss}
C {lab_wire.sym} -700 2020 0 1 {name=l113 lab=trimb4}
C {lab_pin.sym} -480 1840 0 1 {name=l114 lab=vcc}
C {lab_pin.sym} -480 1870 0 1 {name=l115 lab=vcc}
C {lab_pin.sym} -280 1840 0 0 {name=l116 lab=vcc}
C {lab_pin.sym} -280 1870 0 0 {name=l117 lab=vcc}
C {lab_wire.sym} -280 2010 0 1 {name=l118 lab=gateb4}
C {lab_pin.sym} -380 2010 0 1 {name=l119 lab=gate4}
T {pulls gate low when the bit is set} -150 560 0 0 0.2 0.2 {}
T {WIRE LOADS, pad to legs, about 100 um of Metal3} 1100 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 60 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1800 160 0 1 {name=l121 lab=vss}
N 200 -350 200 -310 {}
N 200 -330 400 -330 {}
N 200 -330 3300 -330 {}
N 700 -90 700 -330 {}
N 700 -30 700 0 {}
N 900 -210 900 -330 {}
N 900 -150 900 -90 {}
N 900 -120 980 -120 {}
N 900 -30 900 0 {}
N 1120 -210 1120 -330 {}
N 1120 -150 1120 -90 {}
N 1120 -120 1200 -120 {}
N 1120 -30 1120 0 {}
N 1340 -210 1340 -330 {}
N 1340 -150 1340 -90 {}
N 1340 -120 1420 -120 {}
N 1340 -30 1340 0 {}
N 1560 -210 1560 -330 {}
N 1560 -150 1560 -90 {}
N 1560 -120 1640 -120 {}
N 1560 -30 1560 0 {}
N 1780 -210 1780 -330 {}
N 1780 -150 1780 -90 {}
N 1780 -120 1860 -120 {}
N 1780 -30 1780 0 {}
N 420 0 1780 0 {}
N 2100 -90 2100 -330 {}
N 2100 -30 2100 0 {}
N 2300 -210 2300 -330 {}
N 2300 -150 2300 -90 {}
N 2300 -120 2380 -120 {}
N 2300 -30 2300 0 {}
N 2520 -210 2520 -330 {}
N 2520 -150 2520 -90 {}
N 2520 -120 2600 -120 {}
N 2520 -30 2520 0 {}
N 2740 -210 2740 -330 {}
N 2740 -150 2740 -90 {}
N 2740 -120 2820 -120 {}
N 2740 -30 2740 0 {}
N 2960 -210 2960 -330 {}
N 2960 -150 2960 -90 {}
N 2960 -120 3040 -120 {}
N 2960 -30 2960 0 {}
N 3180 -210 3180 -330 {}
N 3180 -150 3180 -90 {}
N 3180 -120 3260 -120 {}
N 3180 -30 3180 0 {}
N 2100 0 3180 0 {}
N 420 100 1960 100 {}
N 1960 100 1960 0 {}
N 1960 0 2100 0 {}
N -780 480 -780 520 {}
N -820 450 -820 550 {}
N -900 500 -820 500 {}
N -860 500 -860 630 {}
N -860 630 -520 630 {}
N -520 630 -520 550 {}
N -780 500 -700 500 {}
N -700 500 -700 670 {}
N -700 670 -160 670 {}
N -160 670 -160 550 {}
N -160 550 -240 550 {}
N -480 380 -480 520 {}
N -280 380 -280 520 {}
N -520 350 -520 430 {}
N -520 430 -280 430 {}
N -240 350 -200 350 {}
N -200 350 -200 470 {}
N -200 470 -480 470 {}
N -480 490 -380 490 {}
N -780 860 -780 900 {}
N -820 830 -820 930 {}
N -900 880 -820 880 {}
N -860 880 -860 1010 {}
N -860 1010 -520 1010 {}
N -520 1010 -520 930 {}
N -780 880 -700 880 {}
N -700 880 -700 1050 {}
N -700 1050 -160 1050 {}
N -160 1050 -160 930 {}
N -160 930 -240 930 {}
N -480 760 -480 900 {}
N -280 760 -280 900 {}
N -520 730 -520 810 {}
N -520 810 -280 810 {}
N -240 730 -200 730 {}
N -200 730 -200 850 {}
N -200 850 -480 850 {}
N -480 870 -380 870 {}
N -780 1240 -780 1280 {}
N -820 1210 -820 1310 {}
N -900 1260 -820 1260 {}
N -860 1260 -860 1390 {}
N -860 1390 -520 1390 {}
N -520 1390 -520 1310 {}
N -780 1260 -700 1260 {}
N -700 1260 -700 1430 {}
N -700 1430 -160 1430 {}
N -160 1430 -160 1310 {}
N -160 1310 -240 1310 {}
N -480 1140 -480 1280 {}
N -280 1140 -280 1280 {}
N -520 1110 -520 1190 {}
N -520 1190 -280 1190 {}
N -240 1110 -200 1110 {}
N -200 1110 -200 1230 {}
N -200 1230 -480 1230 {}
N -480 1250 -380 1250 {}
N -780 1620 -780 1660 {}
N -820 1590 -820 1690 {}
N -900 1640 -820 1640 {}
N -860 1640 -860 1770 {}
N -860 1770 -520 1770 {}
N -520 1770 -520 1690 {}
N -780 1640 -700 1640 {}
N -700 1640 -700 1810 {}
N -700 1810 -160 1810 {}
N -160 1810 -160 1690 {}
N -160 1690 -240 1690 {}
N -480 1520 -480 1660 {}
N -280 1520 -280 1660 {}
N -520 1490 -520 1570 {}
N -520 1570 -280 1570 {}
N -240 1490 -200 1490 {}
N -200 1490 -200 1610 {}
N -200 1610 -480 1610 {}
N -480 1630 -380 1630 {}
N -780 2000 -780 2040 {}
N -820 1970 -820 2070 {}
N -900 2020 -820 2020 {}
N -860 2020 -860 2150 {}
N -860 2150 -520 2150 {}
N -520 2150 -520 2070 {}
N -780 2020 -700 2020 {}
N -700 2020 -700 2190 {}
N -700 2190 -160 2190 {}
N -160 2190 -160 2070 {}
N -160 2070 -240 2070 {}
N -480 1900 -480 2040 {}
N -280 1900 -280 2040 {}
N -520 1870 -520 1950 {}
N -520 1950 -280 1950 {}
N -240 1870 -200 1870 {}
N -200 1870 -200 1990 {}
N -200 1990 -480 1990 {}
N -480 2010 -380 2010 {}
