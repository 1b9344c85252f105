v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p_vdd lab=vdd}
C {ipin.sym} -600 40 0 0 {name=p_enable lab=enable}
C {opin.sym} -600 80 0 0 {name=p_bias_n lab=bias_n}
C {opin.sym} -600 120 0 0 {name=p_bias_p lab=bias_p}
C {iopin.sym} -600 160 0 0 {name=p_vss lab=vss}
T {Enable and boost window} -60 30 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=Mi1p model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 180 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 150 0 0 {name=l2 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum load on the enable pin} -40 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=Mi1n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 770 120 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 730 150 0 0 {name=l6 sig_type=std_logic lab=enable}
C {lab_pin.sym} 770 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=Mi2p model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 180 0 1 {name=l9 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 1480 150 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1520 120 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 150 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives the timer and both gates} 1460 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 150 0 0 {name=Mi2n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 120 0 1 {name=l13 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 2230 150 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2270 180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3000 150 0 0 {name=Rt1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 120 0 0 {name=l17 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 3000 180 0 0 {name=l18 sig_type=std_logic lab=t1}
T {about 21 kohm, with Ct1 sets the boost window} 2960 210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3750 150 0 0 {name=Ct1 model=cap_cmim w=11.5u l=11.5u spiceprefix=X m=1}
C {lab_pin.sym} 3750 120 0 0 {name=l19 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3750 180 0 0 {name=l20 sig_type=std_logic lab=vss}
T {about 0.2 pF} 3710 210 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rt2 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l21 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 630 0 0 {name=l22 sig_type=std_logic lab=t2}
T {about 62 kohm, so the pairs stop after the TGs are fully off} -40 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 750 600 0 0 {name=Ct2 model=cap_cmim w=11.5u l=11.5u spiceprefix=X m=1}
C {lab_pin.sym} 750 570 0 0 {name=l23 sig_type=std_logic lab=t2}
C {lab_pin.sym} 750 630 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=Mrt1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 570 0 1 {name=l25 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1480 600 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1520 630 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {empties the timer while disabled} 1460 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 600 0 0 {name=Mrt2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 570 0 1 {name=l29 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2230 600 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2270 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 600 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=Mi3p model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3020 630 0 1 {name=l33 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 2980 600 0 0 {name=l34 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3020 570 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 600 0 0 {name=Mi3n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3770 570 0 1 {name=l37 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 3730 600 0 0 {name=l38 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3770 630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 600 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=Mi3bp model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 1080 0 1 {name=l41 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} -20 1050 0 0 {name=l42 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 1020 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1050 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1050 0 0 {name=Mi3bn model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 770 1020 0 1 {name=l45 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 730 1050 0 0 {name=l46 sig_type=std_logic lab=t2}
C {lab_pin.sym} 770 1080 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 1050 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1050 0 0 {name=Mnd1pa model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 1080 0 1 {name=l49 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1480 1050 0 0 {name=l50 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 1520 1020 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1050 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1050 0 0 {name=Mnd1pb model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 1080 0 1 {name=l53 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2230 1050 0 0 {name=l54 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 2270 1020 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 1050 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1050 0 0 {name=Mnd1na model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3020 1020 0 1 {name=l57 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2980 1050 0 0 {name=l58 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 3020 1080 0 1 {name=l59 sig_type=std_logic lab=nd1_m}
C {lab_pin.sym} 3020 1050 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1050 0 0 {name=Mnd1nb model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3770 1020 0 1 {name=l61 sig_type=std_logic lab=nd1_m}
C {lab_pin.sym} 3730 1050 0 0 {name=l62 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 3770 1080 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 1050 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mnd2pa model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 1530 0 1 {name=l65 sig_type=std_logic lab=q0}
C {lab_pin.sym} -20 1500 0 0 {name=l66 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 20 1470 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1500 0 0 {name=Mnd2pb model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 770 1530 0 1 {name=l69 sig_type=std_logic lab=q0}
C {lab_pin.sym} 730 1500 0 0 {name=l70 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 770 1470 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 1500 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=Mnd2na model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 1470 0 1 {name=l73 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1480 1500 0 0 {name=l74 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 1520 1530 0 1 {name=l75 sig_type=std_logic lab=nd2_m}
C {lab_pin.sym} 1520 1500 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1500 0 0 {name=Mnd2nb model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 1470 0 1 {name=l77 sig_type=std_logic lab=nd2_m}
C {lab_pin.sym} 2230 1500 0 0 {name=l78 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 2270 1530 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 1500 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=Mi4p model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3020 1530 0 1 {name=l81 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2980 1500 0 0 {name=l82 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3020 1470 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1500 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1500 0 0 {name=Mi4n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3770 1470 0 1 {name=l85 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3730 1500 0 0 {name=l86 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3770 1530 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 1500 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1950 0 0 {name=Mi4bp model=sg13_lv_pmos spiceprefix=X w=15u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 1980 0 1 {name=l89 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 1950 0 0 {name=l90 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1920 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {taper toward the TG drivers} -40 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1950 0 0 {name=Mi4bn model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=1 m=1}
C {lab_pin.sym} 770 1920 0 1 {name=l93 sig_type=std_logic lab=b2}
C {lab_pin.sym} 730 1950 0 0 {name=l94 sig_type=std_logic lab=b1}
C {lab_pin.sym} 770 1980 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 1950 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1950 0 0 {name=Mi4cp model=sg13_lv_pmos spiceprefix=X w=15u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 1980 0 1 {name=l97 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1480 1950 0 0 {name=l98 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1520 1920 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1950 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1950 0 0 {name=Mi4cn model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 1920 0 1 {name=l101 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2230 1950 0 0 {name=l102 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2270 1980 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 1950 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1950 0 0 {name=Mp6 model=sg13_lv_pmos spiceprefix=X w=60u l=0.13u ng=4 m=1}
C {lab_pin.sym} 3020 1980 0 1 {name=l105 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2980 1950 0 0 {name=l106 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3020 1920 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1950 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {turns the TGs on fast} 2960 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1950 0 0 {name=Mn6 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3770 1920 0 1 {name=l109 sig_type=std_logic lab=boost}
C {lab_pin.sym} 3730 1950 0 0 {name=l110 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3770 1980 0 1 {name=l111 sig_type=std_logic lab=ro6}
C {lab_pin.sym} 3770 1950 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Ro6 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l113 sig_type=std_logic lab=ro6}
C {lab_pin.sym} 0 2430 0 0 {name=l114 sig_type=std_logic lab=vss}
T {slow turn-off, TG charge drains into the pair side} -40 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2400 0 0 {name=Mn5 model=sg13_lv_nmos spiceprefix=X w=30u l=0.13u ng=4 m=1}
C {lab_pin.sym} 770 2370 0 1 {name=l115 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 730 2400 0 0 {name=l116 sig_type=std_logic lab=b3}
C {lab_pin.sym} 770 2430 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 2400 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=Mp5 model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 2430 0 1 {name=l119 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1480 2400 0 0 {name=l120 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1520 2370 0 1 {name=l121 sig_type=std_logic lab=ro5}
C {lab_pin.sym} 1520 2400 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2250 2400 0 0 {name=Ro5 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 2370 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 2430 0 0 {name=l124 sig_type=std_logic lab=ro5}
T {slow turn-off, as Ro6} 2210 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2400 0 0 {name=Mi7p model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3020 2430 0 1 {name=l125 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2980 2400 0 0 {name=l126 sig_type=std_logic lab=q0}
C {lab_pin.sym} 3020 2370 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 2400 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 2400 0 0 {name=Mi7n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3770 2370 0 1 {name=l129 sig_type=std_logic lab=q1}
C {lab_pin.sym} 3730 2400 0 0 {name=l130 sig_type=std_logic lab=q0}
C {lab_pin.sym} 3770 2430 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 2400 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2850 0 0 {name=Mi8p model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 2880 0 1 {name=l133 sig_type=std_logic lab=pair_b}
C {lab_pin.sym} -20 2850 0 0 {name=l134 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 2820 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2850 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {drives the 160u pair switch} -40 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2850 0 0 {name=Mi8n model=sg13_lv_nmos spiceprefix=X w=16u l=0.13u ng=1 m=1}
C {lab_pin.sym} 770 2820 0 1 {name=l137 sig_type=std_logic lab=pair_b}
C {lab_pin.sym} 730 2850 0 0 {name=l138 sig_type=std_logic lab=q1}
C {lab_pin.sym} 770 2880 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 2850 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2850 0 0 {name=Mi9p model=sg13_lv_pmos spiceprefix=X w=30u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 2880 0 1 {name=l141 sig_type=std_logic lab=pair}
C {lab_pin.sym} 1480 2850 0 0 {name=l142 sig_type=std_logic lab=pair_b}
C {lab_pin.sym} 1520 2820 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2850 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {drives the 220u pair switch} 1460 2910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2850 0 0 {name=Mi9n model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 2820 0 1 {name=l145 sig_type=std_logic lab=pair}
C {lab_pin.sym} 2230 2850 0 0 {name=l146 sig_type=std_logic lab=pair_b}
C {lab_pin.sym} 2270 2880 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 2850 0 1 {name=l148 sig_type=std_logic lab=vss}
T {Reference, powered whenever vdd is up} -60 3330 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 3450 0 0 {name=Rrr w=0.5u l=37.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3420 0 0 {name=l149 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 3480 0 0 {name=l150 sig_type=std_logic lab=vss}
T {about 19 kohm, 28 uA in Mm2} -40 3510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 3450 0 0 {name=Mm1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 770 3420 0 1 {name=l151 sig_type=std_logic lab=x}
C {lab_pin.sym} 730 3450 0 0 {name=l152 sig_type=std_logic lab=s}
C {lab_pin.sym} 770 3480 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 3450 0 1 {name=l154 sig_type=std_logic lab=vss}
T {near its zero-TC density, Vgs tracks rppd} 710 3510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3450 0 0 {name=Mm2 model=sg13_lv_nmos spiceprefix=X w=160u l=0.5u ng=16 m=1}
C {lab_pin.sym} 1520 3420 0 1 {name=l155 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1480 3450 0 0 {name=l156 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 3480 0 1 {name=l157 sig_type=std_logic lab=s}
C {lab_pin.sym} 1520 3450 0 1 {name=l158 sig_type=std_logic lab=vss}
T {weak inversion keeps x low at 1.14 V} 1460 3510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 3450 0 0 {name=Mp1 model=sg13_lv_pmos spiceprefix=X w=1.4u l=0.25u ng=1 m=1}
C {lab_pin.sym} 2270 3480 0 1 {name=l159 sig_type=std_logic lab=x}
C {lab_pin.sym} 2230 3450 0 0 {name=l160 sig_type=std_logic lab=pmr}
C {lab_pin.sym} 2270 3420 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 3450 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {ties the Mm1 current to the reference} 2210 3510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3450 0 0 {name=Mpr model=sg13_lv_pmos spiceprefix=X w=2u l=0.25u ng=1 m=1}
C {lab_pin.sym} 3020 3480 0 1 {name=l163 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2980 3450 0 0 {name=l164 sig_type=std_logic lab=pmr}
C {lab_pin.sym} 3020 3420 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 3450 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {PMOS master, about 14 uA/um} 2960 3510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 3450 0 0 {name=Mmf model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=2 m=1}
C {lab_pin.sym} 3770 3420 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3730 3450 0 0 {name=l168 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3770 3480 0 1 {name=l169 sig_type=std_logic lab=pmr}
C {lab_pin.sym} 3770 3450 0 1 {name=l170 sig_type=std_logic lab=vss}
T {beta helper, d2 sits above pmr} 3710 3510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=Mfb model=sg13_lv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 20 3870 0 1 {name=l171 sig_type=std_logic lab=pmr}
C {lab_pin.sym} -20 3900 0 0 {name=l172 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 3930 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3900 0 1 {name=l174 sig_type=std_logic lab=vss}
T {helper bias, a few uA} -40 3960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 750 3900 0 0 {name=Cc model=cap_cmim w=8u l=8u spiceprefix=X m=1}
C {lab_pin.sym} 750 3870 0 0 {name=l175 sig_type=std_logic lab=d2}
C {lab_pin.sym} 750 3930 0 0 {name=l176 sig_type=std_logic lab=vss}
T {about 0.1 pF, damps the helper loop} 710 3960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3900 0 0 {name=Mpk model=sg13_lv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1520 3930 0 1 {name=l177 sig_type=std_logic lab=k}
C {lab_pin.sym} 1480 3900 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 3870 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 3900 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {start-up, about 1 uA pull-up} 1460 3960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 3900 0 0 {name=Mnk model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2270 3870 0 1 {name=l181 sig_type=std_logic lab=k}
C {lab_pin.sym} 2230 3900 0 0 {name=l182 sig_type=std_logic lab=s}
C {lab_pin.sym} 2270 3930 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 3900 0 1 {name=l184 sig_type=std_logic lab=vss}
T {releases the start-up once s rises} 2210 3960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3900 0 0 {name=Mst model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 3020 3870 0 1 {name=l185 sig_type=std_logic lab=pmr}
C {lab_pin.sym} 2980 3900 0 0 {name=l186 sig_type=std_logic lab=k}
C {lab_pin.sym} 3020 3930 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 3900 0 1 {name=l188 sig_type=std_logic lab=vss}
T {pulls pmr down from the zero state} 2960 3960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 3900 0 0 {name=Mmf2 model=sg13_lv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {lab_pin.sym} 3770 3870 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3730 3900 0 0 {name=l190 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3770 3930 0 1 {name=l191 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3770 3900 0 1 {name=l192 sig_type=std_logic lab=vss}
T {helper copy for the static leg} 3710 3960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4350 0 0 {name=Mfb2 model=sg13_lv_nmos spiceprefix=X w=2u l=4u ng=2 m=1}
C {lab_pin.sym} 20 4320 0 1 {name=l193 sig_type=std_logic lab=pm}
C {lab_pin.sym} -20 4350 0 0 {name=l194 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 4380 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4350 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 4350 0 0 {name=Mmf3 model=sg13_lv_nmos spiceprefix=X w=64u l=0.5u ng=16 m=1}
C {lab_pin.sym} 770 4320 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 4350 0 0 {name=l198 sig_type=std_logic lab=d2}
C {lab_pin.sym} 770 4380 0 1 {name=l199 sig_type=std_logic lab=pmb}
C {lab_pin.sym} 770 4350 0 1 {name=l200 sig_type=std_logic lab=vss}
T {helper copy for the boost source, recovers its kicks fast} 710 4410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4350 0 0 {name=Mfb3 model=sg13_lv_nmos spiceprefix=X w=8u l=4u ng=8 m=1}
C {lab_pin.sym} 1520 4320 0 1 {name=l201 sig_type=std_logic lab=pmb}
C {lab_pin.sym} 1480 4350 0 0 {name=l202 sig_type=std_logic lab=s}
C {lab_pin.sym} 1520 4380 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 4350 0 1 {name=l204 sig_type=std_logic lab=vss}
T {bias_n: static leg, and a 20x copy on mn joined to the line during the boost} -60 4830 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4950 0 0 {name=Mpn model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=2 m=1}
C {lab_pin.sym} 20 4980 0 1 {name=l205 sig_type=std_logic lab=pnd}
C {lab_pin.sym} -20 4950 0 0 {name=l206 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 4920 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4950 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {115 uA into Mdn} -40 5010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 4950 0 0 {name=Msn model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=1 m=1}
C {lab_pin.sym} 770 4980 0 1 {name=l209 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 730 4950 0 0 {name=l210 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 770 4920 0 1 {name=l211 sig_type=std_logic lab=pnd}
C {lab_pin.sym} 770 4950 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {same current density as Msnb} 710 5010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4950 0 0 {name=Mdn model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=2 m=1}
C {lab_pin.sym} 1520 4920 0 1 {name=l213 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1480 4950 0 0 {name=l214 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1520 4980 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 4950 0 1 {name=l216 sig_type=std_logic lab=vss}
T {two load units} 1460 5010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 4950 0 0 {name=Mon model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 4920 0 1 {name=l217 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 2230 4950 0 0 {name=l218 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2270 4980 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 4950 0 1 {name=l220 sig_type=std_logic lab=vss}
T {holds the line at vss when disabled} 2210 5010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 4950 0 0 {name=Ccn model=cap_cmim w=7u l=7u spiceprefix=X m=1}
C {lab_pin.sym} 3000 4920 0 0 {name=l221 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 3000 4980 0 0 {name=l222 sig_type=std_logic lab=boost}
T {cancels the TG gate overlap step on the line} 2960 5010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 4950 0 0 {name=Mpnb model=sg13_lv_pmos spiceprefix=X w=160u l=0.25u ng=40 m=1}
C {lab_pin.sym} 3770 4980 0 1 {name=l223 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 3730 4950 0 0 {name=l224 sig_type=std_logic lab=pmb}
C {lab_pin.sym} 3770 4920 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3770 4950 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {20x Mpn, 2.3 mA in the boost} 3710 5010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5400 0 0 {name=Msnb model=sg13_lv_pmos spiceprefix=X w=160u l=0.13u ng=16 m=1}
C {lab_pin.sym} 20 5430 0 1 {name=l227 sig_type=std_logic lab=mn}
C {lab_pin.sym} -20 5400 0 0 {name=l228 sig_type=std_logic lab=pair_b}
C {lab_pin.sym} 20 5370 0 1 {name=l229 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 20 5400 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 5400 0 0 {name=Mdnb model=sg13_lv_nmos spiceprefix=X w=40u l=0.5u ng=40 m=1}
C {lab_pin.sym} 770 5370 0 1 {name=l231 sig_type=std_logic lab=mn}
C {lab_pin.sym} 730 5400 0 0 {name=l232 sig_type=std_logic lab=mn}
C {lab_pin.sym} 770 5430 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 5400 0 1 {name=l234 sig_type=std_logic lab=vss}
T {20x Mdn} 710 5460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5400 0 0 {name=Momn model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 5370 0 1 {name=l235 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1480 5400 0 0 {name=l236 sig_type=std_logic lab=pair_b}
C {lab_pin.sym} 1520 5430 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 5400 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 5400 0 0 {name=Mtn1 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
C {lab_pin.sym} 2270 5370 0 1 {name=l239 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2230 5400 0 0 {name=l240 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2270 5430 0 1 {name=l241 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 2270 5400 0 1 {name=l242 sig_type=std_logic lab=vss}
T {kept small, its channel charge swings with process} 2210 5460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 5400 0 0 {name=Mtn2 model=sg13_lv_pmos spiceprefix=X w=160u l=0.13u ng=16 m=1}
C {lab_pin.sym} 3020 5430 0 1 {name=l243 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2980 5400 0 0 {name=l244 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 3020 5370 0 1 {name=l245 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 3020 5400 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {PMOS carries the TG near 0.7 V} 2960 5460 0 0 0.15 0.15 {}
T {bias_p: sinks follow bias_n, and mn during the boost} -60 5880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6000 0 0 {name=Mnp model=sg13_lv_nmos spiceprefix=X w=4u l=0.35u ng=4 m=1}
C {lab_pin.sym} 20 5970 0 1 {name=l247 sig_type=std_logic lab=npd}
C {lab_pin.sym} -20 6000 0 0 {name=l248 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 20 6030 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 6000 0 1 {name=l250 sig_type=std_logic lab=vss}
T {L=0.35u tracks bias_n best over corners} -40 6060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 6000 0 0 {name=Msp model=sg13_lv_nmos spiceprefix=X w=11u l=0.13u ng=1 m=1}
C {lab_pin.sym} 770 5970 0 1 {name=l251 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 730 6000 0 0 {name=l252 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 770 6030 0 1 {name=l253 sig_type=std_logic lab=npd}
C {lab_pin.sym} 770 6000 0 1 {name=l254 sig_type=std_logic lab=vss}
T {same current density as Msnp} 710 6060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 6000 0 0 {name=Mdp model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=8 m=1}
C {lab_pin.sym} 1520 6030 0 1 {name=l255 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1480 6000 0 0 {name=l256 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1520 5970 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 6000 0 1 {name=l258 sig_type=std_logic lab=vdd}
T {four load units} 1460 6060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 6000 0 0 {name=Mop model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 6030 0 1 {name=l259 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2230 6000 0 0 {name=l260 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 2270 5970 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 6000 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {holds the line at vdd when disabled} 2210 6060 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 6000 0 0 {name=Ccp model=cap_cmim w=9u l=9u spiceprefix=X m=1}
C {lab_pin.sym} 3000 5970 0 0 {name=l263 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 3000 6030 0 0 {name=l264 sig_type=std_logic lab=boost_b}
T {cancels the TG gate overlap step on the line} 2960 6060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 6000 0 0 {name=Mnpb model=sg13_lv_nmos spiceprefix=X w=80u l=0.35u ng=80 m=1}
C {lab_pin.sym} 3770 5970 0 1 {name=l265 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 3730 6000 0 0 {name=l266 sig_type=std_logic lab=mn}
C {lab_pin.sym} 3770 6030 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 6000 0 1 {name=l268 sig_type=std_logic lab=vss}
T {20x Mnp, 4 mA in the boost} 3710 6060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6450 0 0 {name=Msnp model=sg13_lv_nmos spiceprefix=X w=220u l=0.13u ng=20 m=1}
C {lab_pin.sym} 20 6420 0 1 {name=l269 sig_type=std_logic lab=mp}
C {lab_pin.sym} -20 6450 0 0 {name=l270 sig_type=std_logic lab=pair}
C {lab_pin.sym} 20 6480 0 1 {name=l271 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 20 6450 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 6450 0 0 {name=Mdpb model=sg13_lv_pmos spiceprefix=X w=320u l=0.5u ng=160 m=1}
C {lab_pin.sym} 770 6480 0 1 {name=l273 sig_type=std_logic lab=mp}
C {lab_pin.sym} 730 6450 0 0 {name=l274 sig_type=std_logic lab=mp}
C {lab_pin.sym} 770 6420 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 6450 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {20x Mdp} 710 6510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 6450 0 0 {name=Momp model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 6480 0 1 {name=l277 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1480 6450 0 0 {name=l278 sig_type=std_logic lab=pair}
C {lab_pin.sym} 1520 6420 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 6450 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 6450 0 0 {name=Mtp1 model=sg13_lv_nmos spiceprefix=X w=240u l=0.13u ng=16 m=1}
C {lab_pin.sym} 2270 6420 0 1 {name=l281 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2230 6450 0 0 {name=l282 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2270 6480 0 1 {name=l283 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2270 6450 0 1 {name=l284 sig_type=std_logic lab=vss}
T {NMOS carries the TG near 0.3 V} 2210 6510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 6450 0 0 {name=Mtp2 model=sg13_lv_pmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
C {lab_pin.sym} 3020 6480 0 1 {name=l285 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2980 6450 0 0 {name=l286 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 3020 6420 0 1 {name=l287 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 3020 6450 0 1 {name=l288 sig_type=std_logic lab=vdd}
