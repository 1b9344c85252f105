* fingers of a small pair, as the kit's LVS deck writes them
.SUBCKT pair vss gate_p gate_n drain_p drain_n tail
M$1 drain_p gate_p tail vss sg13_lv_nmos L=0.13u W=5u AS=1.7p AD=0.95p PS=10.68u
+ PD=5.38u
M$2 tail gate_p drain_p vss sg13_lv_nmos L=0.13u W=5u AS=0.6p AD=0.95p PS=4u PD=5.38u
M$3 drain_p gate_p tail vss sg13_lv_nmos L=0.13u W=5u AS=0.95p AD=1.7p PS=5.38u PD=10.68u
M$4 drain_n gate_n tail vss sg13_lv_nmos L=0.13u W=5u AS=0.95p AD=0.95p PS=5.38u PD=5.38u
M$5 tail gate_n tail vss sg13_lv_nmos L=0.25u W=2u AS=0.5p AD=0.5p PS=3u PD=3u
R$6 vss tail vss rppd w=0.5u l=2u ps=0 b=0 m=1
.ENDS pair
