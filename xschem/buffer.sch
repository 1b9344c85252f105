v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=tank_p}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=tank_n}
C {opin.sym} -400 -280 0 0 {name=p4 lab=buf_p}
C {opin.sym} -400 -240 0 0 {name=p5 lab=buf_n}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=bias_n}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=bias_p}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {0.39 pF, passes about 0.8 of the tank swing to the wider pair's gate} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=tank_n}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=gn}
T {as C1} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C3 model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=tank_p}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
T {17 fF, keeps the tank load at the first cut's 105 fF so the oscillator's tuning stays centred} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C4 model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=tank_n}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=vss}
T {as C3} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R1 w=0.5u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 1280 30 0 0 {name=l10 lab=vbg}
T {1.8 kohm gate bias, 0.9 ns with C1 and the gate} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=0.5u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=gn}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=vbg}
T {as R1} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=cp}
C {lab_pin.sym} -20 260 0 1 {name=l14 lab=gp}
C {lab_pin.sym} 20 290 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l16 lab=vss}
T {pair, 80 um in 10 um fingers, wide for a low Vgs, which leaves the tail and M10 their headroom} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M2 l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l17 lab=cn}
C {lab_pin.sym} 300 260 0 1 {name=l18 lab=gn}
C {lab_pin.sym} 340 290 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 340 260 0 0 {name=l20 lab=vss}
T {as M1} 300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M3 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l21 lab=buf_n}
C {lab_pin.sym} 620 260 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 660 290 0 0 {name=l23 lab=cp}
C {lab_pin.sym} 660 260 0 0 {name=l24 lab=vss}
T {cascode, 80 um, gate at vdd, isolates the tank from the selector} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=M4 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l25 lab=buf_p}
C {lab_pin.sym} 940 260 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 980 290 0 0 {name=l27 lab=cn}
C {lab_pin.sym} 980 260 0 0 {name=l28 lab=vss}
T {as M3} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=R3 w=4u l=2.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1280 290 0 0 {name=l30 lab=buf_p}
T {200 ohm load beside the filter input} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R4 w=4u l=2.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1600 290 0 0 {name=l32 lab=buf_n}
T {as R3} 1580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M5 l=0.13u w=440u ng=110 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=tail}
C {lab_pin.sym} -20 520 0 1 {name=l34 lab=ntb}
C {lab_pin.sym} 20 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=vss}
T {tail, 110 x 4 um, 3.7 mA} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M7 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l37 lab=ntb}
C {lab_pin.sym} 300 520 0 1 {name=l38 lab=ntb}
C {lab_pin.sym} 340 550 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l40 lab=vss}
T {tail diode, 6 x 4 um, 0.25 mA, 18:1} 300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M6 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l41 lab=pref}
C {lab_pin.sym} 620 520 0 1 {name=l42 lab=bias_n}
C {lab_pin.sym} 660 550 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l44 lab=vss}
T {two sink units, 100 uA} 620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M8 l=0.18u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l45 lab=pref}
C {lab_pin.sym} 940 520 0 1 {name=l46 lab=pref}
C {lab_pin.sym} 980 490 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l48 lab=vdd}
T {local PMOS diode, short for a low vdss on M10} 940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=M10 l=0.18u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l49 lab=vbg}
C {lab_pin.sym} 1260 520 0 1 {name=l50 lab=pref}
C {lab_pin.sym} 1300 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1300 520 0 0 {name=l52 lab=vdd}
T {feeds the tail diode through Rtntb, 2.6:1 to M8, so that the wider pair's tail draws no more than before} 1260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=Rtntb w=1u l=5.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l53 lab=vbg}
C {lab_pin.sym} 1600 550 0 0 {name=l54 lab=ntb}
T {1.4 kohm, places vbg so that M5 and M10 both keep over 75 mV at ss_1p14V_105C} 1580 570 0 0 0.2 0.2 {}
