* varactor_cv: one oscillator varactor, large-signal C against Vtune with the tank swing
.param vdd=1.2 vtune=0.6 tank_dc=0.56 tank_peak=0.4

* one device as drawn in the oscillator: G1 W G2 bn
Xvaractor gate_p well gate_n 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=10
Vgate_p gate_p 0 sin({tank_dc} {tank_peak} 5.8e9 0 0 0)
Vgate_n gate_n 0 sin({tank_dc} {-tank_peak} 5.8e9 0 0 0)
Vwell well 0 {vtune}

.control
set num_threads=1
option method=gear reltol=1e-4
let least = 1e6
let most = 0
foreach v 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam vtune=$v
  reset
  tran 0.5p 1.2n 0 1p
  let c = -i(vgate_p) * cos(2 * pi * 5.8e9 * time)
  meas tran c_integral integ c from=0.3448n to=1.0345n
  let capacitance = 1e15 * c_integral / (0.6897n / 2) / (2 * pi * 5.8e9 * 0.4)
  echo "c_ff_$v = $&capacitance"
  if capacitance < least
    let least = capacitance
  end
  if capacitance > most
    let most = capacitance
  end
  destroy all
end
let ratio = most / least
let least_ff = least
let most_ff = most
print least_ff most_ff ratio
.endc
.end
