.SUBCKT pair vss gate drain tail
M$1 drain gate tail vss sg13_lv_nmos L=0.13u W=5..0u AS=1p AD=1p PS=4u PD=4u
.ENDS pair
