v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=rst_n}
C {opin.sym} -400 -120 0 0 {name=p2 lab=rp}
C {opin.sym} -400 -180 0 0 {name=p3 lab=rn}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=rstb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=rstb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=rst_n}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=rp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=rs}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {thick oxide, drains swing near vcc} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=rn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=rs_e}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l21 lab=rs_e}
C {lab_pin.sym} 1500 30 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 1800 30 0 1 {name=l24 lab=rp}
T {600 ohm for 300 mV} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R3 w=1e-6 l=2.051e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 2100 30 0 1 {name=l26 lab=rn}
