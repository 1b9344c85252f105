* noise: added noise floor of buffer, polyphase and selector at 10 MHz offset
.include spice/wire_loads.spice
.param vdd=1.2 tank_dc=1.08 tank_peak=0.338 offset=10e6

* The chain alone, so that the oscillator's own noise is left out. The tank sides are
* noiseless sources at the locked level and DC that the lock bench shows at tt.
Vsupply vdd 0 {vdd}
Venable enable 0 {vdd}
Vcode_i code_i 0 {vdd}
Vcode_q code_q 0 {vdd}
Vtank_p tank_p 0 dc {tank_dc} ac 1 sin({tank_dc} {tank_peak} 5.8e9 0 0 0)
Etank_n tank_n 0 tank_dc_node tank_p 1
Vtank_dc tank_dc_node 0 {2*tank_dc}

Xbias vdd enable bias_n bias_p 0 bias
Xcontrol vdd 0 enable code_i code_q i_straight i_cross q_straight q_cross control
Xbuffer vdd tank_p tank_n buf_p buf_n bias_n bias_p 0 buffer
Xpolyphase buf_p buf_n i_p i_n q_p q_n 0 polyphase
Xselector vdd i_p i_n q_p q_n i_straight i_cross q_straight q_cross out_p out_n bias_n bias_p 0 selector
Xwires_selector out_p out_n 0 wires_selector
Xwires_bias bias_n bias_p 0 wires_bias

* the loads belong to the next stage, so their own noise is not counted
Rload_p out_p 0 50 noisy=0
Rload_n out_n 0 50 noisy=0

* rppd must make thermal noise before the floor is trusted: 1 kohm gives 4.07 nV/rtHz at 27 C
Vcheck check_in 0 dc 0 ac 1
Rcheck_source check_in check_out 1e12 noisy=0
Xcheck check_out 0 0 rppd w=1e-6 l=3.6e-6 b=0

.control
set num_threads=1
option method=gear reltol=1e-4

* carrier at out_p over whole periods
tran 1p 12n 0 5p
let c = v(out_p) * cos(2 * pi * 5.8e9 * time)
let s = v(out_p) * sin(2 * pi * 5.8e9 * time)
meas tran c_integral integ c from=6.8276n to=11.9999n
meas tran s_integral integ s from=6.8276n to=11.9999n
let window = 11.9999n - 6.8276n
let amplitude = 2 * sqrt(c_integral^2 + s_integral^2) / window
let pout_dbm = 10 * log10(amplitude^2 / 100 / 1e-3)
print amplitude pout_dbm
set carrier_dbm = "$&pout_dbm"

* thermal noise of rppd
noise v(check_out) Vcheck lin 1 5.81e9 5.81e9
let rppd_nv = onoise_spectrum * 1e9
let rppd_ohm = onoise_spectrum^2 / (4 * 1.380649e-23 * 300.15)
print rppd_nv rppd_ohm

* output noise at the offset, from the bias point
noise v(out_p) Vtank_p lin 1 5.81e9 5.81e9
let density = onoise_spectrum
let noise_dbm_hz = 10 * log10(density^2 / 50 / 1e-3)
let floor_dbc_hz = noise_dbm_hz - $carrier_dbm - 3
print density noise_dbm_hz floor_dbc_hz
echo "note: the floor is an estimate from .noise at the bias point, without the carrier's mixing"
.endc
.end
