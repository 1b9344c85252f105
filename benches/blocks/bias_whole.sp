* bias lines after enable with every block on them, unit probes
.include spice/coil.spice
.include spice/wire_loads.spice
.include spice/phase_shifter.spice
.param vdd=1.2
.options method=gear reltol=1e-4

Vsupply vdd 0 {vdd}
Venable enable_source 0 pwl(0 0 2n 0 2.05n {vdd})
Renable enable_source enable 100
Vcode_i code_i_source 0 {vdd}
Rcode_i code_i_source code_i 100
Vcode_q code_q_source 0 {vdd}
Rcode_q code_q_source code_q 100
Vtune_source vtune_source 0 {vdd/2}
Rtune vtune_source vtune 100

* reference at -10 dBm available from 50 ohm
Vreference rf_source 0 dc 0 sin(0 0.2 5.8G)
Rreference rf_source rf_in 50

Xdut vdd 0 rf_in vtune code_i code_q enable out_p out_n phase_shifter
Rload_p out_p 0 50
Rload_n out_n 0 50

* one unit of each on the lines
vdun dun 0 0.4
xnu dun xdut.bias_n 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vdup vdd dup 0.6
xpu dup xdut.bias_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

.control
set num_threads=1
save vdd enable vdun#branch vdup#branch xdut.bias_n xdut.bias_p
op
tran 2p 20n 0 5p
let iun = -vdun#branch
let iup = -vdup#branch

let sentinel = -1e30
let t_en = sentinel
let fin_n = sentinel
let fin_p = sentinel
let t_last = sentinel
let v_sup = sentinel
meas tran v_sup find v(vdd) at=1n
let half = 0.5 * v_sup
meas tran t_en when v(enable)=$&half rise=1
meas tran fin_n find iun at=19.9n
meas tran fin_p find iup at=19.9n

* the worse of the two units, 5 % band around its value at the end
let err_n = abs(iun / fin_n - 1)
let err_p = abs(iup / fin_p - 1)
let err = 0.5 * (err_n + err_p + abs(err_n - err_p)) * (time gt 2.1e-9)
meas tran t_last when err=0.05 fall=last

let missing = 0
foreach m v_sup t_en fin_n fin_p t_last
  if $m < -1e29
    echo "error: measure $m found nothing"
    let missing = missing + 1
  end
end
if missing = 0
  let settle_ns = (t_last - t_en) * 1e9
  let unit_n_ua = fin_n * 1e6
  let unit_p_ua = fin_p * 1e6
  echo "settle_ns = $&settle_ns"
  echo "unit_n_ua = $&unit_n_ua"
  echo "unit_p_ua = $&unit_p_ua"
else
  echo "error: $&missing measures missing, no figures printed"
end
.endc
.end
