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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {0.6 pF, several times the driven pair gate} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=tank_n}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=gn}
T {as C1} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vbg}
T {gate feed, 5.2 kohm} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=vbg}
T {as R1} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l9 lab=cp}
C {lab_pin.sym} 1260 0 0 1 {name=l10 lab=gp}
C {lab_pin.sym} 1300 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1300 0 0 0 {name=l12 lab=vss}
T {pair, switches fully on the tank swing} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=cn}
C {lab_pin.sym} 1580 0 0 1 {name=l14 lab=gn}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {as M1} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=0.13u w=220u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=buf_n}
C {lab_pin.sym} -20 260 0 1 {name=l18 lab=vcas}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=cp}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {cascode, wide so cp sits high and the pair switches harder} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M4 l=0.13u w=220u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l21 lab=buf_p}
C {lab_pin.sym} 300 260 0 1 {name=l22 lab=vcas}
C {lab_pin.sym} 340 290 0 0 {name=l23 lab=cn}
C {lab_pin.sym} 340 260 0 0 {name=l24 lab=vss}
T {as M3} 300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R3 w=4u l=8.97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 640 290 0 0 {name=l26 lab=buf_p}
T {load, 600 ohm, high against the filter} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R4 w=4u l=8.97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 960 290 0 0 {name=l28 lab=buf_n}
T {as R3} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=M12 l=0.13u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l29 lab=buf_p}
C {lab_pin.sym} 1260 260 0 1 {name=l30 lab=pbb}
C {lab_pin.sym} 1300 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1300 260 0 0 {name=l32 lab=vdd}
T {bleed, carries most of the load DC} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M13 l=0.13u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l33 lab=buf_n}
C {lab_pin.sym} 1580 260 0 1 {name=l34 lab=pbb}
C {lab_pin.sym} 1620 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 260 0 0 {name=l36 lab=vdd}
T {as M12} 1580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M14 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l37 lab=pbb}
C {lab_pin.sym} -20 520 0 1 {name=l38 lab=pbb}
C {lab_pin.sym} 20 490 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l40 lab=vdd}
T {bleed diode, 96:1} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l41 lab=pbb}
C {lab_pin.sym} 300 520 0 1 {name=l42 lab=bias_n}
C {lab_pin.sym} 340 550 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l44 lab=vss}
T {unit sink} 300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M5 l=0.5u w=2484u ng=207 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 620 520 0 1 {name=l46 lab=ntb}
C {lab_pin.sym} 660 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l48 lab=vss}
T {tail, 207 x 12u for a low Vdsat} 620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l49 lab=ntb}
C {lab_pin.sym} 940 520 0 1 {name=l50 lab=bias_p}
C {lab_pin.sym} 980 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l52 lab=vdd}
T {unit source} 940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M7 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l53 lab=ntb}
C {lab_pin.sym} 1260 520 0 1 {name=l54 lab=ntb}
C {lab_pin.sym} 1300 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1300 520 0 0 {name=l56 lab=vss}
T {tail diode} 1260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l57 lab=vbg}
C {lab_pin.sym} 1580 520 0 1 {name=l58 lab=bias_p}
C {lab_pin.sym} 1620 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 520 0 0 {name=l60 lab=vdd}
T {unit source} 1580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=vbg}
C {lab_pin.sym} -20 780 0 1 {name=l62 lab=vbg}
C {lab_pin.sym} 20 810 0 0 {name=l63 lab=rep}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=vss}
T {pair replica at its density} -20 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=R5 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 0 {name=l65 lab=rep}
C {lab_pin.sym} 320 810 0 0 {name=l66 lab=vss}
T {sets the pair gate DC} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l67 lab=vcas}
C {lab_pin.sym} 620 780 0 1 {name=l68 lab=bias_p}
C {lab_pin.sym} 660 750 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 660 780 0 0 {name=l70 lab=vdd}
T {unit source} 620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=M11 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l71 lab=vcas}
C {lab_pin.sym} 940 780 0 1 {name=l72 lab=vcas}
C {lab_pin.sym} 980 810 0 0 {name=l73 lab=cr}
C {lab_pin.sym} 980 780 0 0 {name=l74 lab=vss}
T {replica above the unit headroom: vcas rides 0.1 to 0.2 V below vdd} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=R6 w=0.5u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 0 {name=l75 lab=cr}
C {lab_pin.sym} 1280 810 0 0 {name=l76 lab=vss}
T {sets vcas} 1260 830 0 0 0.2 0.2 {}
