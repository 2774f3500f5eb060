v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=d}
C {ipin.sym} -600 40 0 0 {name=p2 lab=clk}
C {opin.sym} -600 80 0 0 {name=p3 lab=q}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=clki}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=clki}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=d}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=master}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=d}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=clki}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=master}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=masterb}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=master}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l29 lab=masterb}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=master}
C {lab_pin.sym} 320 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=masterf}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=masterb}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=vss}
T {weak feedback} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l37 lab=masterf}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=masterb}
C {lab_pin.sym} 920 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=masterf}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=clki}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=master}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l45 lab=masterf}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 1520 270 0 1 {name=l47 lab=master}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=masterb}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clki}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=slave}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l53 lab=masterb}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 320 570 0 1 {name=l55 lab=slave}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l57 lab=q}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=slave}
C {lab_pin.sym} 620 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l61 lab=q}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=slave}
C {lab_pin.sym} 920 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=slavef}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l69 lab=slavef}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1520 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=slavef}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=slave}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l77 lab=slavef}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=clki}
C {lab_pin.sym} 320 870 0 1 {name=l79 lab=slave}
C {lab_pin.sym} 320 900 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l81 lab=q}
C {lab_pin.sym} 600 930 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l83 lab=clki}
C {lab_pin.sym} 900 930 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l85 lab=clkb}
C {lab_pin.sym} 1200 930 0 0 {name=l86 lab=vss}
