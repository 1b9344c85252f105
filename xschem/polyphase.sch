v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=buf_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=buf_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=i_p}
C {opin.sym} -400 -280 0 0 {name=p4 lab=i_n}
C {opin.sym} -400 -240 0 0 {name=p5 lab=q_p}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q_n}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=buf_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a_p}
T {DC block, 1.5 pF, 18 ohm at 5.8 GHz} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=buf_n}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=a_n}
T {as C1} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=a_p}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
T {1 kohm, holds the filter at vss, 1.5 ns with C1} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=0.5u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=a_n}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=vss}
T {as R1} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R10 w=4u l=5.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 lab=a_p}
C {lab_pin.sym} 1280 30 0 0 {name=l10 lab=y0}
T {stage 1, 400 ohm} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R11 w=4u l=5.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=a_p}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=y1}
T {as R10} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R12 w=4u l=5.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=a_n}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=y2}
T {as R10} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R13 w=4u l=5.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=a_n}
C {lab_pin.sym} 320 290 0 0 {name=l16 lab=y3}
T {as R10} 300 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=C10 model=cap_cmim w=7.1u l=7.1u m=1 spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l17 lab=a_n}
C {lab_pin.sym} 640 290 0 0 {name=l18 lab=y0}
T {stage 1, 75 fF, pole 5.3 GHz} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 260 0 0 {name=C11 model=cap_cmim w=7.1u l=7.1u m=1 spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l19 lab=a_p}
C {lab_pin.sym} 960 290 0 0 {name=l20 lab=y1}
T {as C10} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=C12 model=cap_cmim w=7.1u l=7.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l21 lab=a_p}
C {lab_pin.sym} 1280 290 0 0 {name=l22 lab=y2}
T {as C10} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C13 model=cap_cmim w=7.1u l=7.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l23 lab=a_n}
C {lab_pin.sym} 1600 290 0 0 {name=l24 lab=y3}
T {as C10} 1580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R20 w=4u l=5.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l25 lab=y0}
C {lab_pin.sym} 0 550 0 0 {name=l26 lab=q_n}
T {stage 2, 400 ohm} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=R21 w=4u l=5.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 0 {name=l27 lab=y1}
C {lab_pin.sym} 320 550 0 0 {name=l28 lab=i_p}
T {as R20} 300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=R22 w=4u l=5.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=l29 lab=y2}
C {lab_pin.sym} 640 550 0 0 {name=l30 lab=q_p}
T {as R20} 620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 520 0 0 {name=R23 w=4u l=5.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 490 0 0 {name=l31 lab=y3}
C {lab_pin.sym} 960 550 0 0 {name=l32 lab=i_n}
T {as R20} 940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 520 0 0 {name=C20 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l33 lab=y3}
C {lab_pin.sym} 1280 550 0 0 {name=l34 lab=q_n}
T {stage 2, 58 fF, pole 6.9 GHz unloaded} 1260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=C21 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 0 {name=l35 lab=y0}
C {lab_pin.sym} 1600 550 0 0 {name=l36 lab=i_p}
T {as C20} 1580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C22 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l37 lab=y1}
C {lab_pin.sym} 0 810 0 0 {name=l38 lab=q_p}
T {as C20} -20 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=C23 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l39 lab=y2}
C {lab_pin.sym} 320 810 0 0 {name=l40 lab=i_n}
T {as C20} 300 830 0 0 0.2 0.2 {}
