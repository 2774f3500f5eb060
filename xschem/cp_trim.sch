v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -640 0 0 {name=p1 lab=trim0}
C {ipin.sym} -900 -600 0 0 {name=p2 lab=trim1}
C {ipin.sym} -900 -560 0 0 {name=p3 lab=trim2}
C {ipin.sym} -900 -520 0 0 {name=p4 lab=trim3}
C {ipin.sym} -900 -480 0 0 {name=p5 lab=trim4}
C {iopin.sym} -760 -640 0 0 {name=p6 lab=vcc}
C {iopin.sym} -760 -600 0 0 {name=p7 lab=vdd}
C {iopin.sym} -760 -560 0 0 {name=p8 lab=vss}
C {ipin.sym} -760 -520 0 0 {name=p9 lab=vbn}
C {sg13g2_pr/npn13G2.sym} -700 -80 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -720 -80 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -680 -80 0 1 {name=l2 lab=vss}
T {copies the pump tails from vbn} -860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -680 10 0 0 {name=RR w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -680 -50 -680 -20 {}
C {lab_pin.sym} -680 40 0 1 {name=l3 lab=vss}
T {about 9 k, so a code moves about 2 uA at typical} -660 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -300 0 1 {name=MP0 l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -300 0 0 {name=MP1 l=0.5e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -330 0 1 {name=l4 lab=vcc}
C {lab_pin.sym} -680 -300 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -540 -330 0 1 {name=l6 lab=vcc}
C {lab_pin.sym} -540 -300 0 1 {name=l7 lab=vcc}
N -680 -270 -680 -240 {lab=rc}
N -680 -240 -680 -110 {lab=rc}
N -640 -300 -620 -300 {lab=rc}
N -620 -300 -580 -300 {lab=rc}
N -620 -300 -620 -240 {lab=rc}
N -620 -240 -680 -240 {lab=rc}
T {hv, 4 / 0.5 um: about 1 V source-gate at slow, so QR keeps 1.1 V collector-emitter and the gate node slews within a ns} -620 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -80 0 1 {name=MN0 l=1e-6 w=0.25e-6 ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -50 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -540 -80 0 1 {name=l9 lab=vss}
N -540 -270 -540 -160 {lab=nref}
N -540 -160 -540 -110 {lab=nref}
N -540 -160 -480 -160 {lab=nref}
N -480 -160 -480 -80 {lab=nref}
N -480 -80 -480 -20 {lab=nref}
N -500 -80 -480 -80 {lab=nref}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -80 0 0 {name=MS0 l=1e-6 w=0.25e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -50 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -220 -80 0 1 {name=l11 lab=vss}
N -260 -80 -260 -20 {lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=W0P l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -200 0 1 {name=l12 lab=vss}
N -280 -230 -280 -400 {lab=intp}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -200 0 0 {name=W0N l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -200 0 1 {name=l13 lab=vss}
N -160 -230 -160 -360 {lab=intn}
N -280 -170 -280 -140 {lab=s0}
N -280 -140 -220 -140 {lab=s0}
N -220 -140 -160 -140 {lab=s0}
N -160 -140 -160 -170 {lab=s0}
N -220 -140 -220 -110 {lab=s0}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 100 0 0 {name=I0P l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 200 0 0 {name=I0N l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 70 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -360 100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -360 230 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -360 200 0 1 {name=l17 lab=vss}
N -400 100 -400 150 {lab=trim0}
N -400 150 -400 200 {lab=trim0}
N -420 150 -400 150 {lab=trim0}
C {lab_pin.sym} -420 150 0 0 {name=l18 lab=trim0}
N -360 130 -360 150 {lab=t0b}
N -360 150 -360 170 {lab=t0b}
N -360 150 -320 150 {lab=t0b}
N -320 150 -320 -200 {lab=t0b}
C {lab_pin.sym} -200 -200 0 1 {name=l19 lab=trim0}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -80 0 0 {name=MS1 l=1e-6 w=0.25e-6 ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -50 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 80 -80 0 1 {name=l21 lab=vss}
N 40 -80 40 -20 {lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=W1P l=0.45e-6 w=1e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l22 lab=vss}
N 20 -230 20 -400 {lab=intp}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -200 0 0 {name=W1N l=0.45e-6 w=1e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -200 0 1 {name=l23 lab=vss}
N 140 -230 140 -360 {lab=intn}
N 20 -170 20 -140 {lab=s1}
N 20 -140 80 -140 {lab=s1}
N 80 -140 140 -140 {lab=s1}
N 140 -140 140 -170 {lab=s1}
N 80 -140 80 -110 {lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 100 0 0 {name=I1P l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 200 0 0 {name=I1N l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 70 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -60 100 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -60 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -60 200 0 1 {name=l27 lab=vss}
N -100 100 -100 150 {lab=trim1}
N -100 150 -100 200 {lab=trim1}
N -120 150 -100 150 {lab=trim1}
C {lab_pin.sym} -120 150 0 0 {name=l28 lab=trim1}
N -60 130 -60 150 {lab=t1b}
N -60 150 -60 170 {lab=t1b}
N -60 150 -20 150 {lab=t1b}
N -20 150 -20 -200 {lab=t1b}
C {lab_pin.sym} 100 -200 0 1 {name=l29 lab=trim1}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -80 0 0 {name=MS2 l=1e-6 w=0.25e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 -80 0 1 {name=l31 lab=vss}
N 340 -80 340 -20 {lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=W2P l=0.45e-6 w=1e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l32 lab=vss}
N 320 -230 320 -400 {lab=intp}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -200 0 0 {name=W2N l=0.45e-6 w=1e-6 ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -200 0 1 {name=l33 lab=vss}
N 440 -230 440 -360 {lab=intn}
N 320 -170 320 -140 {lab=s2}
N 320 -140 380 -140 {lab=s2}
N 380 -140 440 -140 {lab=s2}
N 440 -140 440 -170 {lab=s2}
N 380 -140 380 -110 {lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 100 0 0 {name=I2P l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=I2N l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 70 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 240 100 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 240 230 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 240 200 0 1 {name=l37 lab=vss}
N 200 100 200 150 {lab=trim2}
N 200 150 200 200 {lab=trim2}
N 180 150 200 150 {lab=trim2}
C {lab_pin.sym} 180 150 0 0 {name=l38 lab=trim2}
N 240 130 240 150 {lab=t2b}
N 240 150 240 170 {lab=t2b}
N 240 150 280 150 {lab=t2b}
N 280 150 280 -200 {lab=t2b}
C {lab_pin.sym} 400 -200 0 1 {name=l39 lab=trim2}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -80 0 0 {name=MS3 l=1e-6 w=0.25e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -50 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 680 -80 0 1 {name=l41 lab=vss}
N 640 -80 640 -20 {lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=W3P l=0.45e-6 w=1e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -200 0 1 {name=l42 lab=vss}
N 620 -230 620 -400 {lab=intp}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=W3N l=0.45e-6 w=1e-6 ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -200 0 1 {name=l43 lab=vss}
N 740 -230 740 -360 {lab=intn}
N 620 -170 620 -140 {lab=s3}
N 620 -140 680 -140 {lab=s3}
N 680 -140 740 -140 {lab=s3}
N 740 -140 740 -170 {lab=s3}
N 680 -140 680 -110 {lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=I3P l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=I3N l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 540 100 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 540 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l47 lab=vss}
N 500 100 500 150 {lab=trim3}
N 500 150 500 200 {lab=trim3}
N 480 150 500 150 {lab=trim3}
C {lab_pin.sym} 480 150 0 0 {name=l48 lab=trim3}
N 540 130 540 150 {lab=t3b}
N 540 150 540 170 {lab=t3b}
N 540 150 580 150 {lab=t3b}
N 580 150 580 -200 {lab=t3b}
C {lab_pin.sym} 700 -200 0 1 {name=l49 lab=trim3}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -80 0 0 {name=MS4 l=1e-6 w=0.25e-6 ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -50 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 980 -80 0 1 {name=l51 lab=vss}
N 940 -80 940 -20 {lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=W4N l=0.45e-6 w=1e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -200 0 1 {name=l52 lab=vss}
N 920 -230 920 -360 {lab=intn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -200 0 0 {name=W4P l=0.45e-6 w=1e-6 ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -200 0 1 {name=l53 lab=vss}
N 1040 -230 1040 -400 {lab=intp}
N 920 -170 920 -140 {lab=s4}
N 920 -140 980 -140 {lab=s4}
N 980 -140 1040 -140 {lab=s4}
N 1040 -140 1040 -170 {lab=s4}
N 980 -140 980 -110 {lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 100 0 0 {name=I4P l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=I4N l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 840 100 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 840 230 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 840 200 0 1 {name=l57 lab=vss}
N 800 100 800 150 {lab=trim4}
N 800 150 800 200 {lab=trim4}
N 780 150 800 150 {lab=trim4}
C {lab_pin.sym} 780 150 0 0 {name=l58 lab=trim4}
N 840 130 840 150 {lab=t4b}
N 840 150 840 170 {lab=t4b}
N 840 150 880 150 {lab=t4b}
N 880 150 880 -200 {lab=t4b}
C {lab_pin.sym} 1000 -200 0 1 {name=l59 lab=trim4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -80 0 0 {name=MS5 l=1e-6 w=0.25e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -50 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1280 -80 0 1 {name=l61 lab=vss}
N 1240 -80 1240 -20 {lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=W5P l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -200 0 1 {name=l62 lab=vss}
N 1220 -230 1220 -400 {lab=intp}
N 1220 -170 1220 -140 {lab=s5}
N 1220 -140 1280 -140 {lab=s5}
N 1280 -140 1280 -110 {lab=s5}
C {lab_pin.sym} 1180 -200 0 0 {name=l63 lab=vdd}
N -480 -20 -260 -20 {lab=nref}
N -260 -20 40 -20 {lab=nref}
N 40 -20 340 -20 {lab=nref}
N 340 -20 640 -20 {lab=nref}
N 640 -20 940 -20 {lab=nref}
N 940 -20 1240 -20 {lab=nref}
N -280 -400 20 -400 {lab=intp}
N 20 -400 320 -400 {lab=intp}
N 320 -400 620 -400 {lab=intp}
N 620 -400 1040 -400 {lab=intp}
N 1040 -400 1220 -400 {lab=intp}
N -160 -360 140 -360 {lab=intn}
N 140 -360 440 -360 {lab=intn}
N 440 -360 740 -360 {lab=intn}
N 740 -360 920 -360 {lab=intn}
C {iopin.sym} -340 -400 0 0 {name=p10 lab=intp}
N -340 -400 -280 -400 {lab=intp}
C {iopin.sym} -240 -360 0 0 {name=p11 lab=intn}
N -240 -360 -160 -360 {lab=intn}
C {lab_pin.sym} -480 -20 0 0 {name=l64 lab=nref}
T {a sink on intn raises the control and moves the clock later, so bits 0 to 3 steer to intn when set} -300 -520 0 0 0.2 0.2 {}
T {unit 0.25 x 1 um in moderate inversion, about 1.1 uA: a sixteenth of the gate area of 1 x 4 um at the same W/L, so nref follows vbn within about 2 ns of power-up; about 9 % mismatch a unit, which the logic trims through, switches scaled with their sinks so every tail sits at one voltage} -300 -490 0 0 0.2 0.2 {}
T {the fixed unit to intp makes code 0 give no differential current} 1200 -240 0 0 0.2 0.2 {}
T {an inverter a bit gives the complement for the switch to intp} -300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 80 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -200 50 0 1 {name=l65 lab=nref}
C {lab_pin.sym} -200 110 0 1 {name=l66 lab=vss}
T {gate line across the bank, about 120 um} -180 60 0 0 0.2 0.2 {}
