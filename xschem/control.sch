v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -500 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -500 80 0 0 {name=p_enable lab=enable}
C {ipin.sym} -500 120 0 0 {name=p_code_i lab=code_i}
C {ipin.sym} -500 160 0 0 {name=p_code_q lab=code_q}
C {opin.sym} -500 200 0 0 {name=p_i_straight lab=i_straight}
C {opin.sym} -500 240 0 0 {name=p_i_cross lab=i_cross}
C {opin.sym} -500 280 0 0 {name=p_q_straight lab=q_straight}
C {opin.sym} -500 320 0 0 {name=p_q_cross lab=q_cross}
T {I pair switches} -60 30 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 150 0 0 {name=xi_and VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 130 0 0 {name=l1 sig_type=std_logic lab=enable}
C {lab_pin.sym} -60 170 0 0 {name=l2 sig_type=std_logic lab=code_i}
C {lab_pin.sym} 60 150 0 1 {name=l3 sig_type=std_logic lab=i_on}
T {smallest AND, it drives only its buffer} -40 210 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 500 150 0 0 {name=xi_sbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 150 0 0 {name=l4 sig_type=std_logic lab=i_on}
C {lab_pin.sym} 540 150 0 1 {name=l5 sig_type=std_logic lab=i_straight}
T {buf_8: edges under 100 ps into 60 fF at ss, 1.14 V, -40 C} 460 210 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 450 0 0 {name=xi_nor VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 430 0 0 {name=l6 sig_type=std_logic lab=code_i}
C {lab_pin.sym} -60 470 0 0 {name=l7 sig_type=std_logic lab=enable}
C {lab_pin.sym} 60 450 0 1 {name=l8 sig_type=std_logic lab=i_off}
T {enable and not code, one cell as for the straight side} -40 510 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 500 450 0 0 {name=xi_cbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 450 0 0 {name=l9 sig_type=std_logic lab=i_off}
C {lab_pin.sym} 540 450 0 1 {name=l10 sig_type=std_logic lab=i_cross}
T {same drive as the straight output} 460 510 0 0 0.15 0.15 {}
T {Q pair switches} -60 780 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 900 0 0 {name=xq_and VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 880 0 0 {name=l11 sig_type=std_logic lab=enable}
C {lab_pin.sym} -60 920 0 0 {name=l12 sig_type=std_logic lab=code_q}
C {lab_pin.sym} 60 900 0 1 {name=l13 sig_type=std_logic lab=q_on}
T {smallest AND, it drives only its buffer} -40 960 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 500 900 0 0 {name=xq_sbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 900 0 0 {name=l14 sig_type=std_logic lab=q_on}
C {lab_pin.sym} 540 900 0 1 {name=l15 sig_type=std_logic lab=q_straight}
T {buf_8: edges under 100 ps into 60 fF at ss, 1.14 V, -40 C} 460 960 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 1200 0 0 {name=xq_nor VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1180 0 0 {name=l16 sig_type=std_logic lab=code_q}
C {lab_pin.sym} -60 1220 0 0 {name=l17 sig_type=std_logic lab=enable}
C {lab_pin.sym} 60 1200 0 1 {name=l18 sig_type=std_logic lab=q_off}
T {enable and not code, one cell as for the straight side} -40 1260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 500 1200 0 0 {name=xq_cbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1200 0 0 {name=l19 sig_type=std_logic lab=q_off}
C {lab_pin.sym} 540 1200 0 1 {name=l20 sig_type=std_logic lab=q_cross}
T {same drive as the straight output} 460 1260 0 0 0.15 0.15 {}
