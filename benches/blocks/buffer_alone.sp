* buffer_alone: output swing of the buffer at 5.8 GHz into the polyphase filter, driven at tank level
.param vdd=1.2

* Tank peak a side at each corner, half the lock bench's tank_*_v at the Vtune end where it is lower
.param amp_tt=0.338 amp_cold=0.287 amp_hot=0.271 amp_ff=0.424
.param tank_dc=1.08

Vsupply vdd 0 {vdd}
* temper is known to behavioural sources only, so the corner's level is picked there
Btank_p tank_p 0 v = tank_dc + (vdd > 1.23 ? amp_ff : (vdd > 1.17 ? amp_tt : (temper > 50 ? amp_hot : amp_cold))) * sin(2*pi*5.8e9*time)
Btank_n tank_n 0 v = tank_dc - (vdd > 1.23 ? amp_ff : (vdd > 1.17 ? amp_tt : (temper > 50 ? amp_hot : amp_cold))) * sin(2*pi*5.8e9*time)

* bias_n from a unit diode at 50 uA, as the bias block gives it
Ibias vdd bias_n 50u
Xbias_diode bias_n bias_n 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Vbias_p bias_p 0 0

Xdut vdd tank_p tank_n buf_p buf_n bias_n bias_p 0 buffer

* the filter as loaded by the first stages of the limiters
Xfilter buf_p buf_n i_p i_n q_p q_n 0 polyphase
Cload_ip i_p 0 50f
Cload_in i_n 0 50f
Cload_qp q_p 0 50f
Cload_qn q_n 0 50f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(buf_p) v(buf_n) v(tank_p) v(tank_n)
tran 1p 5.1n 0 5p

* fundamental over twelve whole periods from 3 ns
let span = 12 / 5.8e9
let out = v(buf_p) - v(buf_n)
let out_cos = out * cos(2 * pi * 5.8e9 * time)
let out_sin = out * sin(2 * pi * 5.8e9 * time)
let in = v(tank_p) - v(tank_n)
let in_cos = in * cos(2 * pi * 5.8e9 * time)
let in_sin = in * sin(2 * pi * 5.8e9 * time)
meas tran out_c integ out_cos from=3n to=5.0690n
meas tran out_s integ out_sin from=3n to=5.0690n
meas tran in_c integ in_cos from=3n to=5.0690n
meas tran in_s integ in_sin from=3n to=5.0690n
let buf_peak = sqrt(out_c^2 + out_s^2) / span
let tank_peak = sqrt(in_c^2 + in_s^2) / span
let gain_db = 20 * log10(buf_peak / tank_peak)
echo "buf_peak_v = $&buf_peak"
echo "tank_peak_v = $&tank_peak"
echo "gain_db = $&gain_db"
.endc
.end
