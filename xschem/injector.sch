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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=source_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {wide for gm/Id, so 0.2 V on the gate swings most of the sink current} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tank_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=source_n}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {dummy, loads tank_n like M1 loads tank_p} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.25u w=147u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=source_p}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=sink_gate}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {147/40 x M7, 1.1 mA at low density for a small vdss} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=0.25u w=147u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=source_n}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=sink_gate}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {matched to M3} 340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.25u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=sink_gate}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=sink_gate}
C {lab_pin.sym} 620 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l20 lab=vss}
T {sink diode, 300 uA, so the 0.7 pF of sink gate charges within about 1 ns} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=M8 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -50 0 0 {name=l22 lab=bias_p}
C {lab_pin.sym} 620 -20 0 0 {name=l23 lab=sink_gate}
C {lab_pin.sym} 620 -50 0 0 {name=l24 lab=vdd}
T {six source units, 300 uA} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 300 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l25 lab=source_p}
C {lab_pin.sym} 120 330 0 0 {name=l26 lab=vss}
T {2 pF, 14 ohm at 5.8 GHz against 1/gm of 40 ohm} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 300 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=source_n}
C {lab_pin.sym} 420 330 0 0 {name=l28 lab=vss}
T {matched to C3} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l29 lab=rf_in}
C {lab_pin.sym} -200 30 0 0 {name=l30 lab=gate_p}
T {0.8 pF, five times the gate} -280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C2 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l31 lab=gate_n}
C {lab_pin.sym} 200 130 0 0 {name=l32 lab=vss}
T {holds the dummy gate at AC ground, matched to C1} 220 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -150 0 0 {name=R1 w=0.5e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -180 0 0 {name=l33 lab=gate_bias}
C {lab_pin.sym} -100 -120 0 0 {name=l34 lab=gate_p}
T {about 1 kohm, 20 times the 50 ohm source; under 1 ns with C1 and the gate} -80 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=R2 w=0.5e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -180 0 0 {name=l35 lab=gate_bias}
C {lab_pin.sym} 200 -120 0 0 {name=l36 lab=gate_n}
T {matched to R1} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=M6 l=0.13u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l41 lab=gate_bias}
C {lab_pin.sym} 880 -150 0 0 {name=l42 lab=gate_bias}
C {lab_pin.sym} 920 -120 0 0 {name=l43 lab=replica_source}
C {lab_pin.sym} 920 -150 0 0 {name=l44 lab=vss}
T {M1 at 0.1/1.1, the same current density} 940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=R3 w=0.5e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=replica_source}
C {lab_pin.sym} 920 30 0 0 {name=l46 lab=vss}
T {about 2.3 kohm, sets the sinks' drains near 0.23 V} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -300 0 0 {name=R4 w=0.5e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l39 lab=gate_bias}
T {about 3.3 kohm, 100 uA into the replica from vdd, on whether enabled or not. gate_bias then
never has to charge the 1.8 pF behind R1 and R2 after enable, which took 30 ns from a mirror} 940 -320 0 0 0.2 0.2 {}
