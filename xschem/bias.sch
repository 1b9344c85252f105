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
T {Enable buffers} -60 30 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=Mi1p model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 120 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=l2 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 180 0 1 {name=l3 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 150 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum load on the enable pin} -40 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=Mi1n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 770 120 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 730 150 0 0 {name=l6 sig_type=std_logic lab=enable}
C {lab_pin.sym} 770 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=Mi2p model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1520 120 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 150 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1520 180 0 1 {name=l11 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 1520 150 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 150 0 0 {name=Mi2n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 120 0 1 {name=l13 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 2230 150 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2270 180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 150 0 0 {name=Mi3p model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=2 m=1}
C {lab_pin.sym} 3020 120 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 150 0 0 {name=l18 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 3020 180 0 1 {name=l19 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 3020 150 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives Msn and Mon} 2960 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 150 0 0 {name=Mi3n model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 3770 120 0 1 {name=l21 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 3730 150 0 0 {name=l22 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 3770 180 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Reference, powered whenever vdd is up} -60 480 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rrr w=0.5u l=37.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l25 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 630 0 0 {name=l26 sig_type=std_logic lab=vss}
T {about 19 kohm, 28 uA in Mm2} -40 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=Mm1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 770 570 0 1 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 730 600 0 0 {name=l28 sig_type=std_logic lab=s}
C {lab_pin.sym} 770 630 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 600 0 1 {name=l30 sig_type=std_logic lab=vss}
T {near its zero-TC density, Vgs tracks rppd} 710 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=Mm2 model=sg13_lv_nmos spiceprefix=X w=160u l=1u ng=16 m=1}
C {lab_pin.sym} 1520 570 0 1 {name=l31 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1480 600 0 0 {name=l32 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 630 0 1 {name=l33 sig_type=std_logic lab=s}
C {lab_pin.sym} 1520 600 0 1 {name=l34 sig_type=std_logic lab=vss}
T {weak inversion and long, keeps x low for Mp1} 1460 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 600 0 0 {name=Mp1 model=sg13_lv_pmos spiceprefix=X w=16.8u l=0.5u ng=2 m=1}
C {lab_pin.sym} 2270 570 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 600 0 0 {name=l36 sig_type=std_logic lab=pmr}
C {lab_pin.sym} 2270 630 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 2270 600 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {ties the Mm1 current to the reference} 2210 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=Mpr model=sg13_lv_pmos spiceprefix=X w=24u l=0.5u ng=2 m=1}
C {lab_pin.sym} 3020 570 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=l40 sig_type=std_logic lab=pmr}
C {lab_pin.sym} 3020 630 0 1 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3020 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {PMOS master, about 1.2 uA/um for a low vdss} 2960 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 600 0 0 {name=Mmf model=sg13_lv_nmos spiceprefix=X w=64u l=1u ng=16 m=1}
C {lab_pin.sym} 3770 570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3730 600 0 0 {name=l44 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3770 630 0 1 {name=l45 sig_type=std_logic lab=pmr}
C {lab_pin.sym} 3770 600 0 1 {name=l46 sig_type=std_logic lab=vss}
T {beta helper, wide and starved so that Mpr keeps its vds} 3710 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=Mfb model=sg13_lv_nmos spiceprefix=X w=1u l=8u ng=1 m=1}
C {lab_pin.sym} 20 1020 0 1 {name=l47 sig_type=std_logic lab=pmr}
C {lab_pin.sym} -20 1050 0 0 {name=l48 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1080 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1050 0 1 {name=l50 sig_type=std_logic lab=vss}
T {helper bias, about 1 uA} -40 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 750 1050 0 0 {name=Cc model=cap_cmim w=8u l=8u spiceprefix=X m=1}
C {lab_pin.sym} 750 1020 0 0 {name=l51 sig_type=std_logic lab=d2}
C {lab_pin.sym} 750 1080 0 0 {name=l52 sig_type=std_logic lab=vss}
T {about 0.1 pF, damps the helper loop} 710 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1050 0 0 {name=Mpk model=sg13_lv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1520 1020 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1050 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1080 0 1 {name=l55 sig_type=std_logic lab=k}
C {lab_pin.sym} 1520 1050 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {start-up, about 1 uA pull-up} 1460 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1050 0 0 {name=Mnk model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2270 1020 0 1 {name=l57 sig_type=std_logic lab=k}
C {lab_pin.sym} 2230 1050 0 0 {name=l58 sig_type=std_logic lab=s}
C {lab_pin.sym} 2270 1080 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 1050 0 1 {name=l60 sig_type=std_logic lab=vss}
T {releases the start-up once s rises} 2210 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1050 0 0 {name=Mst model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 3020 1020 0 1 {name=l61 sig_type=std_logic lab=pmr}
C {lab_pin.sym} 2980 1050 0 0 {name=l62 sig_type=std_logic lab=k}
C {lab_pin.sym} 3020 1080 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1050 0 1 {name=l64 sig_type=std_logic lab=vss}
T {pulls pmr down from the zero state} 2960 1110 0 0 0.15 0.15 {}
T {Always-on diodes nq and pp, kept at bias while disabled} -60 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mpq model=sg13_lv_pmos spiceprefix=X w=81.6u l=0.5u ng=12 m=1}
C {lab_pin.sym} 20 1470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l66 sig_type=std_logic lab=pmr}
C {lab_pin.sym} 20 1530 0 1 {name=l67 sig_type=std_logic lab=nq}
C {lab_pin.sym} 20 1500 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {100 uA, trimmed for 50 uA units at tt} -40 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1500 0 0 {name=Mdq model=sg13_lv_nmos spiceprefix=X w=10u l=0.5u ng=5 m=1}
C {lab_pin.sym} 770 1470 0 1 {name=l69 sig_type=std_logic lab=nq}
C {lab_pin.sym} 730 1500 0 0 {name=l70 sig_type=std_logic lab=nq}
C {lab_pin.sym} 770 1530 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 1500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=Mnq model=sg13_lv_nmos spiceprefix=X w=10u l=0.5u ng=5 m=1}
C {lab_pin.sym} 1520 1470 0 1 {name=l73 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1480 1500 0 0 {name=l74 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1520 1530 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l76 sig_type=std_logic lab=vss}
T {copy of Mdq, 100 uA} 1460 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1500 0 0 {name=Mdpp model=sg13_lv_pmos spiceprefix=X w=20u l=0.25u ng=4 m=1}
C {lab_pin.sym} 2270 1470 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 1500 0 0 {name=l78 sig_type=std_logic lab=pp}
C {lab_pin.sym} 2270 1530 0 1 {name=l79 sig_type=std_logic lab=pp}
C {lab_pin.sym} 2270 1500 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {stiff gate for Mpn, takes its drain kick} 2210 1560 0 0 0.15 0.15 {}
T {bias_n} -60 1830 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1950 0 0 {name=Mpn model=sg13_lv_pmos spiceprefix=X w=80u l=0.25u ng=16 m=1}
C {lab_pin.sym} 20 1920 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1950 0 0 {name=l82 sig_type=std_logic lab=pp}
C {lab_pin.sym} 20 1980 0 1 {name=l83 sig_type=std_logic lab=pnd}
C {lab_pin.sym} 20 1950 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {4x Mdpp, 400 uA} -40 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1950 0 0 {name=Msn model=sg13_lv_pmos spiceprefix=X w=40u l=0.13u ng=4 m=1}
C {lab_pin.sym} 770 1920 0 1 {name=l85 sig_type=std_logic lab=pnd}
C {lab_pin.sym} 730 1950 0 0 {name=l86 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 770 1980 0 1 {name=l87 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 770 1950 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {only about 0.7 V of Vsg, so wide} 710 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1950 0 0 {name=Mdn model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=8 m=1}
C {lab_pin.sym} 1520 1920 0 1 {name=l89 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1480 1950 0 0 {name=l90 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1520 1980 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1950 0 1 {name=l92 sig_type=std_logic lab=vss}
T {eight units, 3:1 to the blocks} 1460 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1950 0 0 {name=Mon model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 1920 0 1 {name=l93 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 2230 1950 0 0 {name=l94 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 2270 1980 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 1950 0 1 {name=l96 sig_type=std_logic lab=vss}
T {holds the line at vss when disabled} 2210 2010 0 0 0.15 0.15 {}
T {bias_p} -60 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mnp model=sg13_lv_nmos spiceprefix=X w=40u l=0.5u ng=20 m=1}
C {lab_pin.sym} 20 2370 0 1 {name=l97 sig_type=std_logic lab=npd}
C {lab_pin.sym} -20 2400 0 0 {name=l98 sig_type=std_logic lab=nq}
C {lab_pin.sym} 20 2430 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l100 sig_type=std_logic lab=vss}
T {4x Mdq, 400 uA} -40 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2400 0 0 {name=Msp model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=4 m=1}
C {lab_pin.sym} 770 2370 0 1 {name=l101 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 730 2400 0 0 {name=l102 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 770 2430 0 1 {name=l103 sig_type=std_logic lab=npd}
C {lab_pin.sym} 770 2400 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=Mdp model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=16 m=1}
C {lab_pin.sym} 1520 2370 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 2400 0 0 {name=l106 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1520 2430 0 1 {name=l107 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1520 2400 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {eight units} 1460 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2400 0 0 {name=Mop model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2270 2370 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 2400 0 0 {name=l110 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 2270 2430 0 1 {name=l111 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 2270 2400 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {holds the line at vdd when disabled} 2210 2460 0 0 0.15 0.15 {}
