v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vbn keeps the common port order and is not connected.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {opin.sym} -600 80 0 0 {name=p3 lab=out}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vcc}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
C {ipin.sym} -600 240 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=followp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {followers, the divider is their load} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=follown}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=13.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=followp}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=dividep}
T {7.2k over 8.8k, about 0.85 V and 0.1 mA} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.5e-6 l=16.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=dividep}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=followp}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=dividep}
T {speed-up capacitors, C1 R1 = C2 R2 with the gate} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 lab=dividep}
C {lab_pin.sym} 1500 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=0.5e-6 l=13.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=follown}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=dividen}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R4 w=0.5e-6 l=16.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l19 lab=dividen}
C {lab_pin.sym} 300 330 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l21 lab=follown}
C {lab_pin.sym} 600 330 0 0 {name=l22 lab=dividen}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C4 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l23 lab=dividen}
C {lab_pin.sym} 900 330 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=dividep}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=source}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=vss}
T {input pair} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=amp}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=dividen}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=source}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {mirror load} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l37 lab=amp}
C {lab_pin.sym} 280 600 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 320 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R5 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l41 lab=source}
C {lab_pin.sym} 600 630 0 0 {name=l42 lab=vss}
T {2 k tail, about 90 uA} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l43 lab=drive}
C {lab_pin.sym} 880 600 0 0 {name=l44 lab=amp}
C {lab_pin.sym} 920 630 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l46 lab=vss}
T {equal widths balance rise and fall delay} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l47 lab=drive}
C {lab_pin.sym} 1180 600 0 0 {name=l48 lab=amp}
C {lab_pin.sym} 1220 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l51 lab=out}
C {lab_pin.sym} 1480 600 0 0 {name=l52 lab=drive}
C {lab_pin.sym} 1520 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l55 lab=out}
C {lab_pin.sym} -20 900 0 0 {name=l56 lab=drive}
C {lab_pin.sym} 20 870 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l59 lab=amp}
C {lab_pin.sym} 300 930 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l61 lab=drive}
C {lab_pin.sym} 600 930 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l63 lab=dividep}
C {lab_pin.sym} 900 930 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l65 lab=dividen}
C {lab_pin.sym} 1200 930 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 900 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l67 lab=followp}
C {lab_pin.sym} 1500 930 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l69 lab=follown}
C {lab_pin.sym} 0 1230 0 0 {name=l70 lab=vss}
