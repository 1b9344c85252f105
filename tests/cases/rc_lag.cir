* RC low-pass lagging 30 degrees at 5.8 GHz; the measure tests run it to make their known-answer record
* C = tan(30 deg) / (2 pi 5.8 GHz 50 ohm)
vin in 0 sin(0 1 5.8G)
r1 in out 50
c1 out 0 0.316858p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 3n 0 5p
wrdata rc_lag.txt v(in) v(out)
.endc
.end
