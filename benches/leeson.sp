* leeson: free-running phase noise at 1 MHz, a Leeson estimate from .noise and the tank Q
.include spice/coil.spice
.include spice/wire_loads.spice
.include spice/phase_shifter.spice
.param vdd=1.2 coil_q=12 coil_nh=1.2 offset=1e6

Vsupply vdd 0 {vdd}
Venable enable 0 {vdd}
Vcode_i code_i 0 {vdd}
Vcode_q code_q 0 {vdd}
Vtune_source vtune_source 0 {vdd/2}
Rtune vtune_source vtune 100
Rreference rf_in 0 50
Xdut vdd 0 rf_in vtune code_i code_q enable out_p out_n phase_shifter
Rload_p out_p 0 50
Rload_n out_n 0 50

* A test current across the tank: .noise refers every source to it, so inoise is the noise current
* that all sources put into the tank, whatever the loop around it does.
Iprobe xdut.tank_n xdut.tank_p dc 0 ac 1 pwl(0 0 0.2n 0 0.201n 1.5m 0.3n 1.5m 0.301n 0)

.control
set num_threads=1
option method=gear reltol=1e-4

* Noise current into the tank, against the coil's own loss: R = Q w L. The noise analysis runs
* first, because after the transient ngspice linearised the circuit at a point that gave 23 dB
* more noise current than the operating point.
noise v(xdut.tank_p, xdut.tank_n) Iprobe lin 1 5.8e9 5.8e9
let current_noise = inoise_spectrum
set current_noise_a = "$&current_noise"

* free-running amplitude, started by the probe's kick
tran 1p 25n 0 5p
let swing = v(xdut.tank_p) - v(xdut.tank_n)
meas tran swing_pp pp swing from=20n to=25n
meas tran t_first when swing=0 rise=10
meas tran t_last when swing=0 rise=110
let f0 = 100 / (t_last - t_first)
let amplitude = swing_pp / 2
print amplitude f0
set amplitude_v = "$&amplitude"
set f0_hz = "$&f0"

let current_noise = $current_noise_a
let coil_ohm = 12 * 2 * pi * 5.8e9 * 1.2e-9
let factor = current_noise^2 * coil_ohm / (4 * 1.380649e-23 * 300.15)
let factor_db = 10 * log10(factor)
let tank_dbm = 10 * log10($amplitude_v^2 / (2 * coil_ohm) / 1e-3)
let pn_1mhz_dbc_hz = 10 * log10(2 * factor * 1.380649e-23 * 300.15 / ($amplitude_v^2 / (2 * coil_ohm)) * (1 + ($f0_hz / (2 * 12 * 1e6))^2))
print current_noise factor_db tank_dbm pn_1mhz_dbc_hz
echo "note: Leeson estimate with the coil's Q of 12 and its 525 ohm as the tank loss"
.endc
.end
