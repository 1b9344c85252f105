v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=i_p}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=i_n}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=q_p}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=q_n}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=i_straight}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=i_cross}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=q_straight}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=q_cross}
C {opin.sym} -400 -40 0 0 {name=p10 lab=out_p}
C {opin.sym} -400 0 0 0 {name=p11 lab=out_n}
C {ipin.sym} -400 40 0 0 {name=p12 lab=bias_n}
C {ipin.sym} -400 80 0 0 {name=p13 lab=bias_p}
C {iopin.sym} -400 120 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=i_p}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=i_straight}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=si_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {switch, pole near 20 GHz with the pair gate} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=i_n}
C {lab_pin.sym} 300 0 0 1 {name=l6 lab=i_straight}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=si_n}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {as M1} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=i_p}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=i_cross}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=si_n}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {as M1} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=i_n}
C {lab_pin.sym} 940 0 0 1 {name=l14 lab=i_cross}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=si_p}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {as M1} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=q_p}
C {lab_pin.sym} 1260 0 0 1 {name=l18 lab=q_straight}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=sq_p}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {as M1} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=q_n}
C {lab_pin.sym} 1580 0 0 1 {name=l22 lab=q_straight}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=sq_n}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {as M1} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=q_p}
C {lab_pin.sym} -20 260 0 1 {name=l26 lab=q_cross}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=sq_n}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {as M1} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=q_n}
C {lab_pin.sym} 300 260 0 1 {name=l30 lab=q_cross}
C {lab_pin.sym} 340 290 0 0 {name=l31 lab=sq_p}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vss}
T {as M1} 300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R1 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l33 lab=si_p}
C {lab_pin.sym} 640 290 0 0 {name=l34 lab=vss}
T {holds the switches at vss} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R2 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l35 lab=si_n}
C {lab_pin.sym} 960 290 0 0 {name=l36 lab=vss}
T {as R1} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=R3 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=sq_p}
C {lab_pin.sym} 1280 290 0 0 {name=l38 lab=vss}
T {as R1} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R4 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l39 lab=sq_n}
C {lab_pin.sym} 1600 290 0 0 {name=l40 lab=vss}
T {as R1} 1580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=si_p}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=gi_p}
T {gate coupling, 1 pF, 12 x the pair gate} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 520 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l43 lab=si_n}
C {lab_pin.sym} 320 550 0 0 {name=l44 lab=gi_n}
T {as C1} 300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 520 0 0 {name=C3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l45 lab=sq_p}
C {lab_pin.sym} 640 550 0 0 {name=l46 lab=gq_p}
T {as C1} 620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=C4 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l47 lab=sq_n}
C {lab_pin.sym} 960 550 0 0 {name=l48 lab=gq_n}
T {as C1} 940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 520 0 0 {name=R5 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 490 0 0 {name=l49 lab=gi_p}
C {lab_pin.sym} 1280 550 0 0 {name=l50 lab=vgb}
T {gate bias, 3 kohm} 1260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=R6 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l51 lab=gi_n}
C {lab_pin.sym} 1600 550 0 0 {name=l52 lab=vgb}
T {as R5} 1580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R7 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l53 lab=gq_p}
C {lab_pin.sym} 0 810 0 0 {name=l54 lab=vgb}
T {as R5} -20 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=R8 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 0 {name=l55 lab=gq_n}
C {lab_pin.sym} 320 810 0 0 {name=l56 lab=vgb}
T {as R5} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=M9 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l57 lab=dn}
C {lab_pin.sym} 620 780 0 1 {name=l58 lab=gi_p}
C {lab_pin.sym} 660 810 0 0 {name=l59 lab=ti}
C {lab_pin.sym} 660 780 0 0 {name=l60 lab=vss}
T {pair, best balance of gm and filter load} 620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=M10 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l61 lab=dp}
C {lab_pin.sym} 940 780 0 1 {name=l62 lab=gi_n}
C {lab_pin.sym} 980 810 0 0 {name=l63 lab=ti}
C {lab_pin.sym} 980 780 0 0 {name=l64 lab=vss}
T {as M9} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M11 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 1260 780 0 1 {name=l66 lab=gq_p}
C {lab_pin.sym} 1300 810 0 0 {name=l67 lab=tq}
C {lab_pin.sym} 1300 780 0 0 {name=l68 lab=vss}
T {as M9} 1260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M12 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l69 lab=dp}
C {lab_pin.sym} 1580 780 0 1 {name=l70 lab=gq_n}
C {lab_pin.sym} 1620 810 0 0 {name=l71 lab=tq}
C {lab_pin.sym} 1620 780 0 0 {name=l72 lab=vss}
T {as M9} 1580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M13 l=0.5u w=1464u ng=122 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l73 lab=ti}
C {lab_pin.sym} -20 1040 0 1 {name=l74 lab=ntb}
C {lab_pin.sym} 20 1070 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l76 lab=vss}
T {I tail, 122:1, 5.5 mA, trimmed for the 36 mW supply row} -20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=M14 l=0.5u w=1464u ng=122 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l77 lab=tq}
C {lab_pin.sym} 300 1040 0 1 {name=l78 lab=ntb}
C {lab_pin.sym} 340 1070 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 340 1040 0 0 {name=l80 lab=vss}
T {Q tail, as M13} 300 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l81 lab=ntb}
C {lab_pin.sym} 620 1040 0 1 {name=l82 lab=bias_p}
C {lab_pin.sym} 660 1010 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 660 1040 0 0 {name=l84 lab=vdd}
T {unit source} 620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=M16 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l85 lab=ntb}
C {lab_pin.sym} 940 1040 0 1 {name=l86 lab=ntb}
C {lab_pin.sym} 980 1070 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l88 lab=vss}
T {tail diode} 940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1040 0 0 {name=R9 w=12u l=11.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1010 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1280 1070 0 0 {name=l90 lab=dp}
T {load, 250 ohm} 1260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=R10 w=12u l=11.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1010 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1600 1070 0 0 {name=l92 lab=dn}
T {as R9} 1580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M17 l=0.13u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l93 lab=dp}
C {lab_pin.sym} -20 1300 0 1 {name=l94 lab=pbl}
C {lab_pin.sym} 20 1270 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l96 lab=vdd}
T {bleed, carries most of the load DC} -20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=M18 l=0.13u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1330 0 0 {name=l97 lab=dn}
C {lab_pin.sym} 300 1300 0 1 {name=l98 lab=pbl}
C {lab_pin.sym} 340 1270 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 340 1300 0 0 {name=l100 lab=vdd}
T {as M17} 300 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l101 lab=pbl}
C {lab_pin.sym} 620 1300 0 1 {name=l102 lab=bias_n}
C {lab_pin.sym} 660 1330 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 660 1300 0 0 {name=l104 lab=vss}
T {unit sink} 620 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=M20 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l105 lab=pbl}
C {lab_pin.sym} 940 1300 0 1 {name=l106 lab=pbl}
C {lab_pin.sym} 980 1270 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 980 1300 0 0 {name=l108 lab=vdd}
T {bleed diode, 100:1, leaves 1.5 mA in each load with the 5.5 mA tails} 940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1300 0 0 {name=C5 model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l109 lab=dp}
C {lab_pin.sym} 1280 1330 0 0 {name=l110 lab=out_p}
T {DC block, 5.8 pF} 1260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1300 0 0 {name=C6 model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l111 lab=dn}
C {lab_pin.sym} 1600 1330 0 0 {name=l112 lab=out_n}
T {as C5} 1580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l113 lab=vgb}
C {lab_pin.sym} -20 1560 0 1 {name=l114 lab=bias_p}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l116 lab=vdd}
T {unit source} -20 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=M22 l=0.13u w=0.88u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l117 lab=vgb}
C {lab_pin.sym} 300 1560 0 1 {name=l118 lab=vgb}
C {lab_pin.sym} 340 1590 0 0 {name=l119 lab=rep}
C {lab_pin.sym} 340 1560 0 0 {name=l120 lab=vss}
T {pair replica at its density} 300 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1560 0 0 {name=R11 w=0.5u l=10.24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1530 0 0 {name=l121 lab=rep}
C {lab_pin.sym} 640 1590 0 0 {name=l122 lab=vss}
T {sets the tail node near 0.2 V} 620 1610 0 0 0.2 0.2 {}
