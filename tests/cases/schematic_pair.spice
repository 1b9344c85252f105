* schematic of the small pair, as xschem writes it
.subckt pair vss gate_p gate_n drain_p drain_n tail
XM1 drain_p gate_p tail vss sg13_lv_nmos w=15u l=0.13u ng=3 m=1
XM2 drain_n gate_n tail vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XM5 tail gate_n tail vss sg13_lv_nmos w=1u l=0.25u ng=1 m=1
XM6 tail gate_n tail vss sg13_lv_nmos w=1u l=0.25u ng=1 m=1
XR6 vss tail vss rppd w=0.5e-6 l=2e-6 m=1 b=0
.ends
