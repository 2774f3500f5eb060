v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=a}
C {opin.sym} -600 40 0 0 {name=p2 lab=y}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=y}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
