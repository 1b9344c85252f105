* oscillator_alone: free-running tank swing of the drawn oscillator with the coil, from a kT/C seed
.param vdd=1.2

Vsupply vdd 0 {vdd}
Vtune vtune_source 0 {vdd/2}
Rtune vtune_source vtune 100

* bias_n from a diode of the sink's own size at the bias block's 200 uA
Ibias vdd bias_n 200u
Xbias_diode bias_n bias_n 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

Xdut vdd vtune tank_p tank_n tap bias_n 0 oscillator
Xcoil tank_p tank_n tap coil

* kT/C seed: 60 uV differential on 1.26 pF a side, as 38 aC in 100 ps at 1 ns
Ikick tank_n tank_p pwl(0 0 1n 0 1.001n 0.38u 1.1n 0.38u 1.101n 0)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(tank_p) v(tank_n)
tran 1p 25n 0 5p
let swing = v(tank_p) - v(tank_n)
meas tran tank_pp pp swing from=22n to=25n
meas tran first_rise when swing=0 rise=1 from=22n
meas tran last_rise when swing=0 rise=11 from=22n
let frequency_ghz = 10 / (last_rise - first_rise) / 1e9
echo "tank_pp = $&tank_pp"
echo "frequency_ghz = $&frequency_ghz"
.endc
.end
