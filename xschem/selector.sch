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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=i_p}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=i_straight}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=si_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {polarity switch, 6 um: light on the filter, pole with the first-stage input far above 15 GHz} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=i_n}
C {lab_pin.sym} 300 0 0 1 {name=l6 lab=i_straight}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=si_n}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {as M1} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=i_p}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=i_cross}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=si_n}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {as M1} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=i_n}
C {lab_pin.sym} 940 0 0 1 {name=l14 lab=i_cross}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=si_p}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {as M1} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=q_p}
C {lab_pin.sym} 1260 0 0 1 {name=l18 lab=q_straight}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=sq_p}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {as M1} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=q_n}
C {lab_pin.sym} 1580 0 0 1 {name=l22 lab=q_straight}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=sq_n}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {as M1} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=q_p}
C {lab_pin.sym} -20 260 0 1 {name=l26 lab=q_cross}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=sq_n}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {as M1} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=q_n}
C {lab_pin.sym} 300 260 0 1 {name=l30 lab=q_cross}
C {lab_pin.sym} 340 290 0 0 {name=l31 lab=sq_p}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vss}
T {as M1} 300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=Rsip w=0.5u l=18.97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l33 lab=si_p}
C {lab_pin.sym} 640 290 0 0 {name=l34 lab=vss}
T {10 kohm, holds the switch side at vss} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=Rsin w=0.5u l=18.97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l35 lab=si_n}
C {lab_pin.sym} 960 290 0 0 {name=l36 lab=vss}
T {as Rsip} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=Caip model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=si_p}
C {lab_pin.sym} 1280 290 0 0 {name=l38 lab=ai_p}
T {0.3 pF, 10 x the first-stage gate, 0.33 ns with Raip} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=Cain model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l39 lab=si_n}
C {lab_pin.sym} 1600 290 0 0 {name=l40 lab=ai_n}
T {as Caip} 1580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=Raip w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=ai_p}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=vbl}
T {gate bias from vbl, 1 kohm: 3 kohm gains 3 dB but lets the output phase follow the slow taps} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=Rain w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 0 {name=l43 lab=ai_n}
C {lab_pin.sym} 320 550 0 0 {name=l44 lab=vbl}
T {as Raip} 300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=Mfip l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l45 lab=ui_n}
C {lab_pin.sym} 620 520 0 1 {name=l46 lab=ai_p}
C {lab_pin.sym} 660 550 0 0 {name=l47 lab=t1i}
C {lab_pin.sym} 660 520 0 0 {name=l48 lab=vss}
T {first stage, 16 um: 27 fF through Caip, gain 1.7, sets the noise floor} 620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=Mfin l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l49 lab=ui_p}
C {lab_pin.sym} 940 520 0 1 {name=l50 lab=ai_n}
C {lab_pin.sym} 980 550 0 0 {name=l51 lab=t1i}
C {lab_pin.sym} 980 520 0 0 {name=l52 lab=vss}
T {as Mfip} 940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=Mt1i l=0.13u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l53 lab=t1i}
C {lab_pin.sym} 1260 520 0 1 {name=l54 lab=ntb}
C {lab_pin.sym} 1300 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1300 520 0 0 {name=l56 lab=vss}
T {first-stage tail, 1.2 mA} 1260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=Ruip w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1600 550 0 0 {name=l58 lab=ui_p}
T {1.5 kohm: the 1 kohm gate bias behind it sets the load anyway} 1580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=Ruin w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 0 810 0 0 {name=l60 lab=ui_n}
T {as Ruip} -20 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=Mbuip l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 300 780 0 1 {name=l62 lab=pbl}
C {lab_pin.sym} 340 810 0 0 {name=l63 lab=ui_p}
C {lab_pin.sym} 340 780 0 0 {name=l64 lab=vdd}
T {bleed, 0.28 mA, so the loads drop only 0.48 V} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=Mbuin l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 620 780 0 1 {name=l66 lab=pbl}
C {lab_pin.sym} 660 810 0 0 {name=l67 lab=ui_n}
C {lab_pin.sym} 660 780 0 0 {name=l68 lab=vdd}
T {as Mbuip} 620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=Ccip model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l69 lab=ui_p}
C {lab_pin.sym} 960 810 0 0 {name=l70 lab=ci_p}
T {0.6 pF, 0.6 ns with Rcip} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 780 0 0 {name=Ccin model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l71 lab=ui_n}
C {lab_pin.sym} 1280 810 0 0 {name=l72 lab=ci_n}
T {as Ccip} 1260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 780 0 0 {name=Rcip w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 750 0 0 {name=l73 lab=ci_p}
C {lab_pin.sym} 1600 810 0 0 {name=l74 lab=vbl}
T {gate bias from vbl, 1 kohm} 1580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=Rcin w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l75 lab=ci_n}
C {lab_pin.sym} 0 1070 0 0 {name=l76 lab=vbl}
T {as Rcip} -20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=Mmip l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l77 lab=wi_n}
C {lab_pin.sym} 300 1040 0 1 {name=l78 lab=ci_p}
C {lab_pin.sym} 340 1070 0 0 {name=l79 lab=tmi}
C {lab_pin.sym} 340 1040 0 0 {name=l80 lab=vss}
T {middle stage, 16 um, gain 1.3} 300 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=Mmin l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l81 lab=wi_p}
C {lab_pin.sym} 620 1040 0 1 {name=l82 lab=ci_n}
C {lab_pin.sym} 660 1070 0 0 {name=l83 lab=tmi}
C {lab_pin.sym} 660 1040 0 0 {name=l84 lab=vss}
T {as Mmip} 620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=Mtmi l=0.13u w=152u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l85 lab=tmi}
C {lab_pin.sym} 940 1040 0 1 {name=l86 lab=ntb}
C {lab_pin.sym} 980 1070 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l88 lab=vss}
T {middle-stage tail, 0.95 mA} 940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1040 0 0 {name=Rwip w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1010 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1280 1070 0 0 {name=l90 lab=wi_p}
T {as Ruip} 1260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=Rwin w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1010 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1600 1070 0 0 {name=l92 lab=wi_n}
T {as Ruip} 1580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mbwip l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1300 0 1 {name=l94 lab=pbl}
C {lab_pin.sym} 20 1330 0 0 {name=l95 lab=wi_p}
C {lab_pin.sym} 20 1300 0 0 {name=l96 lab=vdd}
T {bleed, 0.14 mA} -20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=Mbwin l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 300 1300 0 1 {name=l98 lab=pbl}
C {lab_pin.sym} 340 1330 0 0 {name=l99 lab=wi_n}
C {lab_pin.sym} 340 1300 0 0 {name=l100 lab=vdd}
T {as Mbwip} 300 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1300 0 0 {name=Cbip model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l101 lab=wi_p}
C {lab_pin.sym} 640 1330 0 0 {name=l102 lab=bi_p}
T {as Ccip} 620 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1300 0 0 {name=Cbin model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l103 lab=wi_n}
C {lab_pin.sym} 960 1330 0 0 {name=l104 lab=bi_n}
T {as Ccip} 940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1300 0 0 {name=Rbip w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1270 0 0 {name=l105 lab=bi_p}
C {lab_pin.sym} 1280 1330 0 0 {name=l106 lab=vbl}
T {as Rcip} 1260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=Rbin w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1270 0 0 {name=l107 lab=bi_n}
C {lab_pin.sym} 1600 1330 0 0 {name=l108 lab=vbl}
T {as Rcip} 1580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mdip l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l109 lab=vi_n}
C {lab_pin.sym} -20 1560 0 1 {name=l110 lab=bi_p}
C {lab_pin.sym} 20 1590 0 0 {name=l111 lab=t2i}
C {lab_pin.sym} 20 1560 0 0 {name=l112 lab=vss}
T {driver, 24 um in 3 um fingers for 4 interdigitated units, gain 1.5 into the pair gate} -20 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=Mdin l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l113 lab=vi_p}
C {lab_pin.sym} 300 1560 0 1 {name=l114 lab=bi_n}
C {lab_pin.sym} 340 1590 0 0 {name=l115 lab=t2i}
C {lab_pin.sym} 340 1560 0 0 {name=l116 lab=vss}
T {as Mdip} 300 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=Mt2i l=0.13u w=220u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l117 lab=t2i}
C {lab_pin.sym} 620 1560 0 1 {name=l118 lab=ntb}
C {lab_pin.sym} 660 1590 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 660 1560 0 0 {name=l120 lab=vss}
T {driver tail, 1.4 mA} 620 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1560 0 0 {name=Rvip w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1530 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 960 1590 0 0 {name=l122 lab=vi_p}
T {driver load, 1 kohm beside the 1 kohm gate bias} 940 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1560 0 0 {name=Rvin w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1530 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1280 1590 0 0 {name=l124 lab=vi_n}
T {as Rvip} 1260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=Mbvip l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1580 1560 0 1 {name=l126 lab=pbl}
C {lab_pin.sym} 1620 1590 0 0 {name=l127 lab=vi_p}
C {lab_pin.sym} 1620 1560 0 0 {name=l128 lab=vdd}
T {bleed, 0.15 mA: 12 um left it under 50 mV at the swing peak} 1580 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=Mbvin l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1820 0 1 {name=l130 lab=pbl}
C {lab_pin.sym} 20 1850 0 0 {name=l131 lab=vi_n}
C {lab_pin.sym} 20 1820 0 0 {name=l132 lab=vdd}
T {as Mbvip} -20 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1820 0 0 {name=Cgip model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l133 lab=vi_p}
C {lab_pin.sym} 320 1850 0 0 {name=l134 lab=gi_p}
T {0.94 pF, 16 x the pair gate} 300 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1820 0 0 {name=Cgin model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l135 lab=vi_n}
C {lab_pin.sym} 640 1850 0 0 {name=l136 lab=gi_n}
T {as Cgip} 620 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1820 0 0 {name=Rgip w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1790 0 0 {name=l137 lab=gi_p}
C {lab_pin.sym} 960 1850 0 0 {name=l138 lab=vbp}
T {gate bias from vbp, 1 kohm} 940 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1820 0 0 {name=Rgin w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1790 0 0 {name=l139 lab=gi_n}
C {lab_pin.sym} 1280 1850 0 0 {name=l140 lab=vbp}
T {as Rgip} 1260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=Mpip l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l141 lab=dn}
C {lab_pin.sym} 1580 1820 0 1 {name=l142 lab=gi_p}
C {lab_pin.sym} 1620 1850 0 0 {name=l143 lab=t3i}
C {lab_pin.sym} 1620 1820 0 0 {name=l144 lab=vss}
T {output pair, 40 um: 30 or 60 um gave less out of the same driver} 1580 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=Mpin l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l145 lab=dp}
C {lab_pin.sym} -20 2080 0 1 {name=l146 lab=gi_n}
C {lab_pin.sym} 20 2110 0 0 {name=l147 lab=t3i}
C {lab_pin.sym} 20 2080 0 0 {name=l148 lab=vss}
T {as Mpip} -20 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2080 0 0 {name=Mt3i l=0.13u w=640u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 0 {name=l149 lab=t3i}
C {lab_pin.sym} 300 2080 0 1 {name=l150 lab=ntb}
C {lab_pin.sym} 340 2110 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 340 2080 0 0 {name=l152 lab=vss}
T {pair tail, 4.3 mA, 16:1 of Mtd: 4.9 mA gave 0.6 dB more and missed the supply row} 300 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2080 0 0 {name=Rsqp w=0.5u l=18.97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2050 0 0 {name=l153 lab=sq_p}
C {lab_pin.sym} 640 2110 0 0 {name=l154 lab=vss}
T {as Rsip} 620 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2080 0 0 {name=Rsqn w=0.5u l=18.97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2050 0 0 {name=l155 lab=sq_n}
C {lab_pin.sym} 960 2110 0 0 {name=l156 lab=vss}
T {as Rsip} 940 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2080 0 0 {name=Caqp model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l157 lab=sq_p}
C {lab_pin.sym} 1280 2110 0 0 {name=l158 lab=aq_p}
T {as Caip} 1260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2080 0 0 {name=Caqn model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2050 0 0 {name=l159 lab=sq_n}
C {lab_pin.sym} 1600 2110 0 0 {name=l160 lab=aq_n}
T {as Caip} 1580 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=Raqp w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l161 lab=aq_p}
C {lab_pin.sym} 0 2370 0 0 {name=l162 lab=vbl}
T {as Raip} -20 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2340 0 0 {name=Raqn w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2310 0 0 {name=l163 lab=aq_n}
C {lab_pin.sym} 320 2370 0 0 {name=l164 lab=vbl}
T {as Raip} 300 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2340 0 0 {name=Mfqp l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 0 {name=l165 lab=uq_n}
C {lab_pin.sym} 620 2340 0 1 {name=l166 lab=aq_p}
C {lab_pin.sym} 660 2370 0 0 {name=l167 lab=t1q}
C {lab_pin.sym} 660 2340 0 0 {name=l168 lab=vss}
T {as Mfip} 620 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2340 0 0 {name=Mfqn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l169 lab=uq_p}
C {lab_pin.sym} 940 2340 0 1 {name=l170 lab=aq_n}
C {lab_pin.sym} 980 2370 0 0 {name=l171 lab=t1q}
C {lab_pin.sym} 980 2340 0 0 {name=l172 lab=vss}
T {as Mfip} 940 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2340 0 0 {name=Mt1q l=0.13u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l173 lab=t1q}
C {lab_pin.sym} 1260 2340 0 1 {name=l174 lab=ntb}
C {lab_pin.sym} 1300 2370 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1300 2340 0 0 {name=l176 lab=vss}
T {as Mt1i} 1260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2340 0 0 {name=Ruqp w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2310 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1600 2370 0 0 {name=l178 lab=uq_p}
T {as Ruip} 1580 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=Ruqn w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 0 2630 0 0 {name=l180 lab=uq_n}
T {as Ruip} -20 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2600 0 0 {name=Mbuqp l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 300 2600 0 1 {name=l182 lab=pbl}
C {lab_pin.sym} 340 2630 0 0 {name=l183 lab=uq_p}
C {lab_pin.sym} 340 2600 0 0 {name=l184 lab=vdd}
T {as Mbuip} 300 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2600 0 0 {name=Mbuqn l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 620 2600 0 1 {name=l186 lab=pbl}
C {lab_pin.sym} 660 2630 0 0 {name=l187 lab=uq_n}
C {lab_pin.sym} 660 2600 0 0 {name=l188 lab=vdd}
T {as Mbuip} 620 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2600 0 0 {name=Ccqp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 960 2570 0 0 {name=l189 lab=uq_p}
C {lab_pin.sym} 960 2630 0 0 {name=l190 lab=cq_p}
T {as Ccip} 940 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2600 0 0 {name=Ccqn model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l191 lab=uq_n}
C {lab_pin.sym} 1280 2630 0 0 {name=l192 lab=cq_n}
T {as Ccip} 1260 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2600 0 0 {name=Rcqp w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2570 0 0 {name=l193 lab=cq_p}
C {lab_pin.sym} 1600 2630 0 0 {name=l194 lab=vbl}
T {as Rcip} 1580 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=Rcqn w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l195 lab=cq_n}
C {lab_pin.sym} 0 2890 0 0 {name=l196 lab=vbl}
T {as Rcip} -20 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2860 0 0 {name=Mmqp l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2830 0 0 {name=l197 lab=wq_n}
C {lab_pin.sym} 300 2860 0 1 {name=l198 lab=cq_p}
C {lab_pin.sym} 340 2890 0 0 {name=l199 lab=tmq}
C {lab_pin.sym} 340 2860 0 0 {name=l200 lab=vss}
T {as Mmip} 300 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2860 0 0 {name=Mmqn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 0 {name=l201 lab=wq_p}
C {lab_pin.sym} 620 2860 0 1 {name=l202 lab=cq_n}
C {lab_pin.sym} 660 2890 0 0 {name=l203 lab=tmq}
C {lab_pin.sym} 660 2860 0 0 {name=l204 lab=vss}
T {as Mmip} 620 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2860 0 0 {name=Mtmq l=0.13u w=152u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2830 0 0 {name=l205 lab=tmq}
C {lab_pin.sym} 940 2860 0 1 {name=l206 lab=ntb}
C {lab_pin.sym} 980 2890 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 980 2860 0 0 {name=l208 lab=vss}
T {as Mtmi} 940 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 2860 0 0 {name=Rwqp w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2830 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1280 2890 0 0 {name=l210 lab=wq_p}
T {as Ruip} 1260 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2860 0 0 {name=Rwqn w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2830 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1600 2890 0 0 {name=l212 lab=wq_n}
T {as Ruip} 1580 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=Mbwqp l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} -20 3120 0 1 {name=l214 lab=pbl}
C {lab_pin.sym} 20 3150 0 0 {name=l215 lab=wq_p}
C {lab_pin.sym} 20 3120 0 0 {name=l216 lab=vdd}
T {as Mbwip} -20 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3120 0 0 {name=Mbwqn l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3090 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 300 3120 0 1 {name=l218 lab=pbl}
C {lab_pin.sym} 340 3150 0 0 {name=l219 lab=wq_n}
C {lab_pin.sym} 340 3120 0 0 {name=l220 lab=vdd}
T {as Mbwip} 300 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 3120 0 0 {name=Cbqp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 640 3090 0 0 {name=l221 lab=wq_p}
C {lab_pin.sym} 640 3150 0 0 {name=l222 lab=bq_p}
T {as Ccip} 620 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 3120 0 0 {name=Cbqn model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 960 3090 0 0 {name=l223 lab=wq_n}
C {lab_pin.sym} 960 3150 0 0 {name=l224 lab=bq_n}
T {as Ccip} 940 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 3120 0 0 {name=Rbqp w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3090 0 0 {name=l225 lab=bq_p}
C {lab_pin.sym} 1280 3150 0 0 {name=l226 lab=vbl}
T {as Rcip} 1260 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 3120 0 0 {name=Rbqn w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3090 0 0 {name=l227 lab=bq_n}
C {lab_pin.sym} 1600 3150 0 0 {name=l228 lab=vbl}
T {as Rcip} 1580 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=Mdqp l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l229 lab=vq_n}
C {lab_pin.sym} -20 3380 0 1 {name=l230 lab=bq_p}
C {lab_pin.sym} 20 3410 0 0 {name=l231 lab=t2q}
C {lab_pin.sym} 20 3380 0 0 {name=l232 lab=vss}
T {as Mdip} -20 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3380 0 0 {name=Mdqn l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3350 0 0 {name=l233 lab=vq_p}
C {lab_pin.sym} 300 3380 0 1 {name=l234 lab=bq_n}
C {lab_pin.sym} 340 3410 0 0 {name=l235 lab=t2q}
C {lab_pin.sym} 340 3380 0 0 {name=l236 lab=vss}
T {as Mdip} 300 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3380 0 0 {name=Mt2q l=0.13u w=220u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3350 0 0 {name=l237 lab=t2q}
C {lab_pin.sym} 620 3380 0 1 {name=l238 lab=ntb}
C {lab_pin.sym} 660 3410 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 660 3380 0 0 {name=l240 lab=vss}
T {as Mt2i} 620 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3380 0 0 {name=Rvqp w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3350 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 960 3410 0 0 {name=l242 lab=vq_p}
T {as Rvip} 940 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 3380 0 0 {name=Rvqn w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3350 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1280 3410 0 0 {name=l244 lab=vq_n}
T {as Rvip} 1260 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3380 0 0 {name=Mbvqp l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3350 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1580 3380 0 1 {name=l246 lab=pbl}
C {lab_pin.sym} 1620 3410 0 0 {name=l247 lab=vq_p}
C {lab_pin.sym} 1620 3380 0 0 {name=l248 lab=vdd}
T {as Mbvip} 1580 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=Mbvqn l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} -20 3640 0 1 {name=l250 lab=pbl}
C {lab_pin.sym} 20 3670 0 0 {name=l251 lab=vq_n}
C {lab_pin.sym} 20 3640 0 0 {name=l252 lab=vdd}
T {as Mbvip} -20 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 3640 0 0 {name=Cgqp model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 320 3610 0 0 {name=l253 lab=vq_p}
C {lab_pin.sym} 320 3670 0 0 {name=l254 lab=gq_p}
T {as Cgip} 300 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 3640 0 0 {name=Cgqn model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 640 3610 0 0 {name=l255 lab=vq_n}
C {lab_pin.sym} 640 3670 0 0 {name=l256 lab=gq_n}
T {as Cgip} 620 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3640 0 0 {name=Rgqp w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3610 0 0 {name=l257 lab=gq_p}
C {lab_pin.sym} 960 3670 0 0 {name=l258 lab=vbp}
T {as Rgip} 940 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 3640 0 0 {name=Rgqn w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3610 0 0 {name=l259 lab=gq_n}
C {lab_pin.sym} 1280 3670 0 0 {name=l260 lab=vbp}
T {as Rgip} 1260 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3640 0 0 {name=Mpqp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3610 0 0 {name=l261 lab=dn}
C {lab_pin.sym} 1580 3640 0 1 {name=l262 lab=gq_p}
C {lab_pin.sym} 1620 3670 0 0 {name=l263 lab=t3q}
C {lab_pin.sym} 1620 3640 0 0 {name=l264 lab=vss}
T {as Mpip} 1580 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=Mpqn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l265 lab=dp}
C {lab_pin.sym} -20 3900 0 1 {name=l266 lab=gq_n}
C {lab_pin.sym} 20 3930 0 0 {name=l267 lab=t3q}
C {lab_pin.sym} 20 3900 0 0 {name=l268 lab=vss}
T {as Mpip} -20 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3900 0 0 {name=Mt3q l=0.13u w=640u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3870 0 0 {name=l269 lab=t3q}
C {lab_pin.sym} 300 3900 0 1 {name=l270 lab=ntb}
C {lab_pin.sym} 340 3930 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 340 3900 0 0 {name=l272 lab=vss}
T {as Mt3i} 300 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3900 0 0 {name=Rlp w=12u l=11.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3870 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 640 3930 0 0 {name=l274 lab=dp}
T {250 ohm shared load; the bleed carries most of the DC} 620 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3900 0 0 {name=Rln w=12u l=11.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3870 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 960 3930 0 0 {name=l276 lab=dn}
T {as Rlp} 940 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3900 0 0 {name=Mblp l=0.13u w=132u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3870 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1260 3900 0 1 {name=l278 lab=pbl}
C {lab_pin.sym} 1300 3930 0 0 {name=l279 lab=dp}
C {lab_pin.sym} 1300 3900 0 0 {name=l280 lab=vdd}
T {short bleed, 2.4 mA: 0.13 um for the least drain capacitance} 1260 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3900 0 0 {name=Mbln l=0.13u w=132u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1580 3900 0 1 {name=l282 lab=pbl}
C {lab_pin.sym} 1620 3930 0 0 {name=l283 lab=dn}
C {lab_pin.sym} 1620 3900 0 0 {name=l284 lab=vdd}
T {as Mblp} 1580 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4160 0 0 {name=Cop model=cap_cmim w=62.2u l=62.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4130 0 0 {name=l285 lab=dp}
C {lab_pin.sym} 0 4190 0 0 {name=l286 lab=out_p}
T {DC block, 5.8 pF} -20 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 4160 0 0 {name=Con model=cap_cmim w=62.2u l=62.2u m=1 spiceprefix=X}
C {lab_pin.sym} 320 4130 0 0 {name=l287 lab=dn}
C {lab_pin.sym} 320 4190 0 0 {name=l288 lab=out_n}
T {as Cop} 300 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4160 0 0 {name=Mbld l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4130 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 620 4160 0 1 {name=l290 lab=pbl}
C {lab_pin.sym} 660 4190 0 0 {name=l291 lab=pbl}
C {lab_pin.sym} 660 4160 0 0 {name=l292 lab=vdd}
T {bleed diode, 0.2 mA} 620 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4160 0 0 {name=Mbls l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4130 0 0 {name=l293 lab=pbl}
C {lab_pin.sym} 940 4160 0 1 {name=l294 lab=bias_n}
C {lab_pin.sym} 980 4190 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 980 4160 0 0 {name=l296 lab=vss}
T {four bias_n units, 0.2 mA} 940 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4160 0 0 {name=Mrs l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4130 0 0 {name=l297 lab=pref}
C {lab_pin.sym} 1260 4160 0 1 {name=l298 lab=bias_n}
C {lab_pin.sym} 1300 4190 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1300 4160 0 0 {name=l300 lab=vss}
T {four bias_n units, 0.2 mA} 1260 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4160 0 0 {name=Mrd l=0.25u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4130 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1580 4160 0 1 {name=l302 lab=pref}
C {lab_pin.sym} 1620 4190 0 0 {name=l303 lab=pref}
C {lab_pin.sym} 1620 4160 0 0 {name=l304 lab=vdd}
T {local PMOS reference} 1580 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=Mrf l=0.25u w=124u ng=31 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} -20 4420 0 1 {name=l306 lab=pref}
C {lab_pin.sym} 20 4450 0 0 {name=l307 lab=ntb}
C {lab_pin.sym} 20 4420 0 0 {name=l308 lab=vdd}
T {tail-diode feed, 0.33 mA} -20 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4420 0 0 {name=Mtd l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4390 0 0 {name=l309 lab=ntb}
C {lab_pin.sym} 300 4420 0 1 {name=l310 lab=ntb}
C {lab_pin.sym} 340 4450 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 340 4420 0 0 {name=l312 lab=vss}
T {tail diode, every tail at most 20:1 of it} 300 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 4420 0 0 {name=Rtu w=1.4u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 4390 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 640 4450 0 0 {name=l315 lab=vbp}
T {tap leg from vdd, 0.35 mA, so the taps recover within the settle record after the drag of enable; a PMOS source had 0.16 V here at 1.14 V and ran in triode} 620 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 4420 0 0 {name=Rta w=5.6u l=3.73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 4390 0 0 {name=l317 lab=vbp}
C {lab_pin.sym} 960 4450 0 0 {name=l318 lab=vbl}
T {vbp above vbl} 940 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 4420 0 0 {name=Rtb w=5.6u l=26.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 4390 0 0 {name=l319 lab=vbl}
C {lab_pin.sym} 1280 4450 0 0 {name=l320 lab=ntbr}
T {vbl above the replica} 1260 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4420 0 0 {name=Mtr l=0.13u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4390 0 0 {name=l321 lab=ntbr}
C {lab_pin.sym} 1580 4420 0 1 {name=l322 lab=ntbr}
C {lab_pin.sym} 1620 4450 0 0 {name=l323 lab=ntbs}
C {lab_pin.sym} 1620 4420 0 0 {name=l324 lab=vss}
T {replica of the tail diode} 1580 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4680 0 0 {name=Mts l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 0 {name=l325 lab=ntbs}
C {lab_pin.sym} -20 4680 0 1 {name=l326 lab=bias_n}
C {lab_pin.sym} 20 4710 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 20 4680 0 0 {name=l328 lab=vss}
T {opens the tap leg while disabled} -20 4730 0 0 0.2 0.2 {}
