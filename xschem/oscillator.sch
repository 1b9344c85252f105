v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled NMOS LC oscillator, top-fed, tuned by MOS varactors} -420 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=vtune}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=tank_p}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=tank_n}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=tap}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=bias_n}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pair_source}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {gm about 15 mS at 1.3 mA, three times the tank loss} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tank_n}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=pair_source}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {matched to M1} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=0.25u w=1040u ng=104 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=source_gate}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=tap}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vdd}
T {26 x M4, 5.2 mA into the tap, 3 mA of it to the injector; wide for a small Vdsat under the raised tank} 40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M4 l=0.25u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l14 lab=source_gate}
C {lab_pin.sym} -180 -270 0 0 {name=l15 lab=source_gate}
C {lab_pin.sym} -180 -300 0 0 {name=l16 lab=vdd}
T {local diode, low overdrive} -300 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -180 0 0 {name=l17 lab=source_gate}
C {lab_pin.sym} -220 -150 0 0 {name=l18 lab=bias_n}
C {lab_pin.sym} -180 -120 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -180 -150 0 0 {name=l20 lab=vss}
T {four sink units, 200 uA} -300 -100 0 0 0.2 0.2 {}
T {The kit symbol's pins netlist in the model's order G1 W G2 bn as left, top, right, bottom,
so the top pin carries the well (vtune) and the bottom pin the substrate.} 380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_svaricap.sym} 440 0 0 0 {name=C1 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=9 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l21 lab=tank_p}
C {lab_pin.sym} 440 -30 0 0 {name=l22 lab=vtune}
C {lab_pin.sym} 480 0 0 0 {name=l23 lab=tank_n}
C {lab_pin.sym} 440 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 440 150 0 0 {name=C2 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=9 spiceprefix=X}
C {lab_pin.sym} 400 150 0 0 {name=l25 lab=tank_p}
C {lab_pin.sym} 440 120 0 0 {name=l26 lab=vtune}
C {lab_pin.sym} 480 150 0 0 {name=l27 lab=tank_n}
C {lab_pin.sym} 440 180 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_svaricap.sym} 440 300 0 0 {name=C3 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=9 spiceprefix=X}
C {lab_pin.sym} 400 300 0 0 {name=l29 lab=tank_p}
C {lab_pin.sym} 440 270 0 0 {name=l30 lab=vtune}
C {lab_pin.sym} 480 300 0 0 {name=l31 lab=tank_n}
C {lab_pin.sym} 440 330 0 0 {name=l32 lab=vss}
T {three devices, about half the tank capacitance; Nx = 9 puts vcentre near 0.6 V at tt} 500 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 150 0 0 {name=R1 w=8e-6 l=1.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 120 0 0 {name=l37 lab=pair_source}
C {lab_pin.sym} 120 180 0 0 {name=l38 lab=vss}
T {45 ohm lifts the tank by 0.12 V so the tank trough stays above the injector's source;
the common source is a virtual ground for the tank signal} 140 140 0 0 0.2 0.2 {}
