v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-source injector on bypassed current sinks, with a matched dummy} -420 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=rf_in}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=tank_p}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=tank_n}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=bias_n}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=bias_p}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=source_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {wide for gm/Id, about 15 mS at 1.5 mA, for a locking range near 300 MHz} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tank_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=source_n}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {dummy, loads tank_n like M1 loads tank_p} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=source_p}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=bias_n}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {30 sink units, 1.5 mA} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=source_n}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=bias_n}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {matched to M3} 340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 300 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l17 lab=source_p}
C {lab_pin.sym} 120 330 0 0 {name=l18 lab=vss}
T {2 pF, 14 ohm at 5.8 GHz against 1/gm of 67 ohm} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 300 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=source_n}
C {lab_pin.sym} 420 330 0 0 {name=l20 lab=vss}
T {matched to C3} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l21 lab=rf_in}
C {lab_pin.sym} -200 30 0 0 {name=l22 lab=gate_p}
T {1 pF, 30 times the gate} -280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 200 130 0 0 {name=l24 lab=vss}
T {holds the dummy gate at AC ground} 220 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -150 0 0 {name=R1 w=0.5e-6 l=4.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -180 0 0 {name=l25 lab=gate_bias}
C {lab_pin.sym} -100 -120 0 0 {name=l26 lab=gate_p}
T {2.6 kohm, 50 times the 50 ohm source, 2.6 ns with C1} -80 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=R2 w=0.5e-6 l=4.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -180 0 0 {name=l27 lab=gate_bias}
C {lab_pin.sym} 200 -120 0 0 {name=l28 lab=gate_n}
T {matched to R1} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M5 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=bias_p}
C {lab_pin.sym} 620 -270 0 0 {name=l31 lab=gate_bias}
C {lab_pin.sym} 620 -300 0 0 {name=l32 lab=vdd}
T {eight source units, 400 uA, to charge the 2 pF of gate coupling within 3 ns of enable} 640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=M6 l=0.13u w=10.67u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l33 lab=gate_bias}
C {lab_pin.sym} 580 -150 0 0 {name=l34 lab=gate_bias}
C {lab_pin.sym} 620 -120 0 0 {name=l35 lab=replica_source}
C {lab_pin.sym} 620 -150 0 0 {name=l36 lab=vss}
T {M1 at 0.4 / 1.5 scale} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=R3 w=2e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=replica_source}
C {lab_pin.sym} 620 30 0 0 {name=l38 lab=vss}
T {425 ohm, sets the sinks' drains near 0.17 V to stay clear of the tank trough} 640 -10 0 0 0.2 0.2 {}
