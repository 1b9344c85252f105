.subckt pair vss gate drain tail
XM1 drain gate tail vss sg13_lv_nmos w=5u ng=1 m=1
.ends
