v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled NMOS LC oscillator on an NMOS tail, tap fed from vdd, tuned by MOS varactors} -420 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=vtune}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=tank_p}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=tank_n}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=tap}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=bias_n}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=35.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pair_source}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {35.2 um: narrower takes fixed capacitance off the tank, but 30 um lost the lock fit at ss_1p14V_105C;
8.8 mS a device there, start-up margin 1.33} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=35.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tank_n}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=pair_source}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {matched to M1} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M6 l=0.25u w=162u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=pair_source}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=tail_gate}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
T {tail, 18/3 x M7, 2.4 mA; wide so that it keeps its margin at the common source's 2f trough.
Not more current: at 2.9 mA the lock at ff_1p26V_m40C settled too slowly to pass the lock test} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M7 l=0.25u w=27u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l13 lab=tail_gate}
C {lab_pin.sym} -220 200 0 0 {name=l14 lab=tail_gate}
C {lab_pin.sym} -180 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 200 0 0 {name=l16 lab=vss}
T {tail diode, 400 uA, so the tail gate charges within about 1 ns} -300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M3 l=0.25u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l18 lab=source_gate}
C {lab_pin.sym} -180 -270 0 0 {name=l19 lab=tail_gate}
C {lab_pin.sym} -180 -300 0 0 {name=l20 lab=vdd}
T {2 x M4, 400 uA into M7} -160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -150 0 0 {name=M4 l=0.25u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -180 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -420 -150 0 0 {name=l22 lab=source_gate}
C {lab_pin.sym} -380 -120 0 0 {name=l23 lab=source_gate}
C {lab_pin.sym} -380 -150 0 0 {name=l24 lab=vdd}
T {local diode at low density, so that M5 keeps its margin at 1.14 V} -360 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 50 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 20 0 0 {name=l25 lab=source_gate}
C {lab_pin.sym} -420 50 0 0 {name=l26 lab=bias_n}
C {lab_pin.sym} -380 80 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -380 50 0 0 {name=l28 lab=vss}
T {four sink units, 200 uA} -360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R1 w=16e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 600 -270 0 0 {name=l30 lab=tap}
T {about 34 ohm, drops 0.17 V of tank and injector current. The lower tank biases the varactors deeper at the top of Vtune;
more drop takes the injector's driven device out of saturation at ff} 620 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=M8 l=0.25u w=400u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 780 -250 0 0 {name=l32 lab=tap}
C {lab_pin.sym} 820 -220 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 820 -250 0 0 {name=l46 lab=vss}
T {decoupling, about 1.4 pF of gate: returns the injector's and the pair's common-mode current at the tap} 840 -240 0 0 0.2 0.2 {}
T {The kit symbol's pins netlist in the model's order G1 W G2 bn as left, top, right, bottom,
so the top pin carries the well (vtune) and the bottom pin the substrate.} 380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_svaricap.sym} 440 0 0 0 {name=C1 model=sg13_hv_svaricap w=9.5u l=0.8u Nx=9 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l33 lab=tank_p}
C {lab_pin.sym} 440 -30 0 0 {name=l34 lab=vtune}
C {lab_pin.sym} 480 0 0 0 {name=l35 lab=tank_n}
C {lab_pin.sym} 440 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 440 150 0 0 {name=C2 model=sg13_hv_svaricap w=9.5u l=0.8u Nx=9 spiceprefix=X}
C {lab_pin.sym} 400 150 0 0 {name=l37 lab=tank_p}
C {lab_pin.sym} 440 120 0 0 {name=l38 lab=vtune}
C {lab_pin.sym} 480 150 0 0 {name=l39 lab=tank_n}
C {lab_pin.sym} 440 180 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 440 300 0 0 {name=C3 model=sg13_hv_svaricap w=9.5u l=0.8u Nx=9 spiceprefix=X}
C {lab_pin.sym} 400 300 0 0 {name=l41 lab=tank_p}
C {lab_pin.sym} 440 270 0 0 {name=l42 lab=vtune}
C {lab_pin.sym} 480 300 0 0 {name=l43 lab=tank_n}
C {lab_pin.sym} 440 330 0 0 {name=l44 lab=vss}
T {three devices of 9.5 um; their share of the tank sets how far f0 rises over the top of Vtune} 500 340 0 0 0.2 0.2 {}
