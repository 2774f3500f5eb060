v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -800 0 0 {name=p1 lab=rst}
C {iopin.sym} -20 -345 0 1 {name=p2 lab=intp}
C {iopin.sym} 620 -345 0 0 {name=p3 lab=intn}
C {iopin.sym} -1400 -760 0 0 {name=p4 lab=vcc}
C {iopin.sym} -1400 -720 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -600 0 0 {name=M4 l=3e-6 w=40e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -630 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -1280 -600 0 1 {name=l2 lab=vcc}
C {sg13g2_pr/rppd.sym} -1280 -490 0 0 {name=R6 w=0.5e-6 l=41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1280 -460 0 1 {name=l3 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1180 -520 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1160 -550 0 1 {name=l4 lab=vcc}
C {lab_pin.sym} -1160 -520 0 1 {name=l5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1240 -550 2 0 {name=C11 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1240 -580 0 1 {name=l6 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} -1240 -490 2 0 {name=C12 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1240 -460 0 1 {name=l7 lab=vss}
N -1280 -570 -1280 -520 {}
N -1280 -520 -1240 -520 {}
N -1240 -520 -1200 -520 {}
C {sg13g2_pr/rppd.sym} -1160 -400 0 0 {name=R7 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1160 -370 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1100 -400 2 0 {name=C13 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1100 -370 0 1 {name=l9 lab=vss}
N -1160 -490 -1160 -430 {}
N -1320 -600 -1340 -600 {}
N -1340 -600 -1340 -430 {}
N -1340 -430 -1160 -430 {}
N -1160 -430 -1100 -430 {}
C {lab_pin.sym} -1060 -430 0 1 {name=l10 lab=pg}
T {M4 copies the sources at a third of their current. Q3 drives the large pg node,} -1460 -680 0 0 0.2 0.2 {}
T {and C11 and C12 make pd the dominant pole of that loop, so it does not ring.} -1460 -660 0 0 0.2 0.2 {}
T {R6: 80 uA in M4 at slow, so M5 and M6 carry about 235 uA} -1460 -380 0 0 0.2 0.2 {}
T {R7: 480 uA keeps Q3 well on} -1460 -360 0 0 0.2 0.2 {}
T {C13 to vss: pg starts near its level at a fast supply ramp} -1460 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -950 -600 0 0 {name=R1 w=1e-6 l=13.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -950 -630 0 1 {name=l11 lab=vcc}
C {sg13g2_pr/rppd.sym} -950 -540 0 0 {name=R2 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -950 -480 0 0 {name=R3 w=1e-6 l=29.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -950 -570 0 0 {name=l12 lab=vb}
C {sg13g2_pr/cap_cmim.sym} -900 -540 2 0 {name=C7 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 -570 0 1 {name=l13 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} -900 -480 2 0 {name=C8 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 -450 0 1 {name=l14 lab=vss}
N -950 -510 -900 -510 {}
C {lab_pin.sym} -900 -510 0 1 {name=l15 lab=vref}
C {lab_pin.sym} -950 -450 0 1 {name=l16 lab=vss}
N -1060 -430 -1100 -430 {}
T {vref at 0.62 vcc for the headroom of M5 and M6, vb 0.19 V above it for Q1} -1000 -680 0 0 0.2 0.2 {}
T {3 k: M3's gate must stay quiet up to the loop's crossing.} -890 -440 0 0 0.2 0.2 {}
T {C7 and C8 split in the divider's ratio, so vref} -890 -420 0 0 0.2 0.2 {}
T {starts at its level.} -890 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -700 -600 0 0 {name=R4 w=0.5e-6 l=8.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -630 0 1 {name=l17 lab=vcc}
C {sg13g2_pr/rhigh.sym} -700 -540 0 0 {name=R5 w=0.5e-6 l=8.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -510 0 1 {name=l18 lab=pg}
C {sg13g2_pr/cap_cmim.sym} -650 -600 2 0 {name=C9 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -650 -630 0 1 {name=l19 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} -650 -540 2 0 {name=C10 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -650 -510 0 1 {name=l20 lab=vss}
N -700 -570 -650 -570 {}
C {lab_pin.sym} -650 -570 0 1 {name=l21 lab=vcas}
T {Cascode bias of its own: on vref, the cascodes'} -700 -680 0 0 0.2 0.2 {}
T {gate-drain capacitance fed the common mode back.} -700 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -200 0 0 {name=M1 l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 -200 0 0 {name=M2 l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 1 {name=M3 l=0.5e-6 w=40e-6 ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -200 0 0 {name=l22 lab=intp}
C {lab_pin.sym} -460 -200 0 0 {name=l23 lab=intn}
C {lab_pin.sym} -280 -200 0 1 {name=l24 lab=vref}
C {lab_pin.sym} -540 -230 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} -540 -200 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -420 -230 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} -420 -200 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -320 -200 0 0 {name=l29 lab=vss}
C {sg13g2_pr/rppd.sym} -420 -110 0 0 {name=R8 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -420 -80 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -480 -110 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -480 -80 0 1 {name=l31 lab=vss}
N -540 -170 -540 -140 {}
N -540 -140 -480 -140 {}
N -480 -140 -420 -140 {}
N -420 -140 -320 -140 {}
N -320 -140 -320 -170 {}
N -420 -170 -420 -140 {}
C {sg13g2_pr/npn13G2.sym} -340 -290 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -360 -290 0 0 {name=l32 lab=vb}
C {lab_pin.sym} -320 -290 0 1 {name=l33 lab=vss}
N -320 -260 -320 -230 {}
C {sg13g2_pr/rppd.sym} -320 -380 0 0 {name=R9 w=1e-6 l=17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -410 0 1 {name=l34 lab=vcc}
N -320 -350 -320 -335 {}
N -320 -335 -320 -320 {}
T {M1 to M3: gates only,} -840 -220 0 0 0.2 0.2 {}
T {no DC load on the integrator.} -840 -200 0 0 0.2 0.2 {}
T {40/0.5: HV NMOS needs width for gm} -840 -180 0 0 0.2 0.2 {}
T {R8: 1.3 k, about 410 uA at slow} -840 -100 0 0 0.2 0.2 {}
T {Q1 keeps M3's drain capacitance} -300 -160 0 0 0.2 0.2 {}
T {off the sense node.} -300 -140 0 0 0.2 0.2 {}
T {R9: 4.5 k, a gain of about 4 from the common} -300 -440 0 0 0.2 0.2 {}
T {mode to the sense node} -300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -180 -335 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -160 -365 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} -160 -335 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -250 -305 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -250 -275 0 1 {name=l37 lab=vss}
N -320 -335 -250 -335 {}
N -250 -335 -200 -335 {}
C {sg13g2_pr/rppd.sym} -220 -70 0 0 {name=R10 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 -40 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 -10 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 20 0 1 {name=l39 lab=vss}
N -160 -305 -160 -100 {}
N -160 -100 -160 -40 {}
N -160 -40 -100 -40 {}
N -100 -40 300 -40 {}
N 300 -40 300 -100 {}
N -160 -100 -220 -100 {}
T {drives both sink} -140 -300 0 0 0.2 0.2 {}
T {gates, 150 uA in R10} -140 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -400 0 1 {name=M5 l=3e-6 w=40e-6 ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -400 0 0 {name=M6 l=3e-6 w=40e-6 ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l40 lab=vcc}
C {lab_pin.sym} 200 -400 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 400 -430 0 1 {name=l42 lab=vcc}
C {lab_pin.sym} 400 -400 0 1 {name=l43 lab=vcc}
N 240 -400 300 -400 {}
N 300 -400 360 -400 {}
C {lab_pin.sym} 300 -400 0 1 {name=l44 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -190 0 1 {name=M9 l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -190 0 0 {name=M10 l=0.5e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 240 -190 300 -190 {}
N 300 -190 360 -190 {}
C {lab_pin.sym} 300 -190 0 1 {name=l45 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -100 0 1 {name=M7 l=1e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -100 0 0 {name=M8 l=1e-6 w=40e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 240 -100 300 -100 {}
N 300 -100 360 -100 {}
C {lab_pin.sym} 200 -100 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 200 -190 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 400 -190 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 200 -70 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 400 -70 0 1 {name=l51 lab=vss}
N 200 -160 200 -130 {}
N 400 -160 400 -130 {}
N 200 -370 200 -345 {}
N 200 -345 200 -300 {}
N 200 -300 200 -220 {}
N 400 -370 400 -345 {}
N 400 -345 400 -240 {}
N 400 -240 400 -220 {}
T {M5, M6: fixed sources, about 235 uA at slow, 0.53 V Vdsat at fast_hot_low.} 480 -460 0 0 0.2 0.2 {}
T {Larger gates would slow pg at power-up, so their headroom comes from vref.} 480 -440 0 0 0.2 0.2 {}
T {M7, M8: sinks, 85 uA at lock and 215 uA with the pump held at slow.} 480 -160 0 0 0.2 0.2 {}
T {L = 1 u: at 0.5 u their mismatch alone gave 0.036 UI sigma.} 480 -140 0 0 0.2 0.2 {}
T {M9, M10: cascodes, so the sinks add no leak} 480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -315 0 0 {name=C1 model=cap_cmim w=27.4e-6 l=27.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -285 0 1 {name=l52 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 80 -315 2 0 {name=C3 model=cap_cmim w=20.1e-6 l=20.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -285 0 1 {name=l53 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 20 -315 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 20 -285 0 1 {name=l54 lab=vss}
N 200 -345 140 -345 {}
N 140 -345 80 -345 {}
N 80 -345 20 -345 {}
N 20 -345 -20 -345 {}
C {sg13g2_pr/cap_cmim.sym} 460 -315 0 0 {name=C2 model=cap_cmim w=27.4e-6 l=27.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -285 0 1 {name=l55 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 520 -315 2 0 {name=C4 model=cap_cmim w=20.1e-6 l=20.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -285 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 -315 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 580 -285 0 1 {name=l57 lab=vss}
N 400 -345 460 -345 {}
N 460 -345 520 -345 {}
N 520 -345 580 -345 {}
N 580 -345 620 -345 {}
T {C1 to C4: with the poles, sources and sinks 2.4 pF a side, a 40 UI loop.} 480 -540 0 0 0.2 0.2 {}
T {About 0.65 of it to vcc, so a fast supply ramp leaves the common mode} 480 -520 0 0 0.2 0.2 {}
T {near its level. C1 and C2 keep their names for the lane's preset.} 480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -270 0 0 {name=M11 l=0.45e-6 w=20e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -270 0 1 {name=l58 lab=vcc}
N 200 -300 300 -300 {}
N 300 -240 400 -240 {}
C {lab_pin.sym} 260 -270 0 0 {name=l59 lab=rst_lo}
T {M11 shorts the integrator in reset.} 20 -265 0 0 0.2 0.2 {}
T {20 um: 40 mV at the full pump} 20 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 -300 0 0 {name=R11 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -330 0 1 {name=l60 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -220 0 0 {name=M12 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 720 -220 0 1 {name=l62 lab=vss}
N 720 -270 720 -260 {}
N 720 -260 720 -250 {}
C {lab_pin.sym} 720 -260 0 1 {name=l63 lab=rst_lo}
C {lab_pin.sym} 680 -220 0 0 {name=l64 lab=rst}
T {about 100 k} 760 -320 0 0 0.2 0.2 {}
