* bias: settling from enable, unit currents, supply current and the disabled state
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/bias.spice

* The bias block has its own supply, vddb, so that its current is measured alone.
* The supply ramps with enable low and enable rises at 160 ns. A second ramp at
* 300 ns starts with enable already high.
vddb vddb 0 pwl(0 0 100n {vdd} 250n {vdd} 260n 0 300n 0 400n {vdd})
vddl vddl 0 pwl(0 0 100n {vdd} 250n {vdd} 260n 0 300n 0 400n {vdd})

* enable from a kit buffer standing in for the control logic
ven en_src 0 pwl(0 0 160n 0 160.05n {vdd})
xden enable en_src vddl 0 sg13g2_buf_2

xdut vddb enable bias_n bias_p 0 bias

* The blocks' mirror legs on each line, one copy of each device as drawn in the netlists, with
* the drains held near their working levels. The copies on bias_n that mirror a current share
* one drain source, which gives the load current that the settling time follows.
vdln dln 0 0.6
xl_buffer_m6 dln bias_n 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xl_oscillator_m5 dln bias_n 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xl_selector_mbls dln bias_n 0 0 sg13_lv_nmos w=4u l=0.5u ng=4
xl_selector_mrs dln bias_n 0 0 sg13_lv_nmos w=4u l=0.5u ng=4

* the selector's tap switch in triode
vdts dts 0 0.05
xl_selector_mts dts bias_n 0 0 sg13_lv_nmos w=30u l=0.13u ng=6

* bias_p: the injector's sink source
vdlp vddl dlp 0.6
xl_injector_m8 dlp bias_p vddl vddl sg13_lv_pmos w=24u l=0.5u ng=12

* one unit of each
vdun dun 0 0.4
xnu dun bias_n 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vdup vddl dup 0.6
xpu dup bias_p vddl vddl sg13_lv_pmos w=4u l=0.5u ng=2

* estimated wire load of each line
xcwn bias_n 0 cparasitic C=120f
xcwp bias_p 0 cparasitic C=120f

.control
set num_threads=1
save bias_n bias_p enable vddb vdln#branch vdlp#branch vdun#branch vdup#branch vddb#branch
tran 10p 520n 0 20p

let iln = -vdln#branch
let ilp = -vdlp#branch
let iun = -vdun#branch
let iup = -vdup#branch
let ibias = -vddb#branch

* every measure starts from a sentinel, so a failed one is caught
let sentinel = -1e30
let t_en = sentinel
let v_sup = sentinel
let n_on = sentinel
let p_on = sentinel
let n_off = sentinel
let p_off = sentinel
let u_n = sentinel
let u_p = sentinel
let idd = sentinel
let idd_off = sentinel
let vbn_off = sentinel
let vbp_off = sentinel
let t_last = sentinel
let r_n = sentinel
let r_p = sentinel

meas tran v_sup find v(vddb) at=150n
let half = 0.5 * v_sup
meas tran t_en when v(enable)=$&half rise=1 from=150n to=170n

* disabled state, supply up
meas tran vbn_off find v(bias_n) at=150n
meas tran vbp_off find v(bias_p) at=150n
meas tran n_off find iln at=150n
meas tran p_off find ilp at=150n
meas tran idd_off avg ibias from=130n to=150n

* enabled, well after the boost window
meas tran n_on find iln at=245n
meas tran p_on find ilp at=245n
meas tran u_n find iun at=245n
meas tran u_p find iup at=245n
meas tran idd avg ibias from=225n to=245n

* start from the second supply ramp, enable high throughout
meas tran r_n find iun at=515n
meas tran r_p find iup at=515n

* worst load error after enable. The settling point is the last time it falls through 5 %.
let err_n = abs(iln / n_on - 1)
let err_p = abs(ilp / p_on - 1)
let err = 0.5 * (err_n + err_p + abs(err_n - err_p))
let in_window = (time gt 160e-9) * (time lt 245e-9)
let err_w = err * in_window
meas tran t_last when err_w=0.05 fall=last

* each line on its own
let t_last_n = sentinel
let t_last_p = sentinel
let err_n_w = err_n * in_window
let err_p_w = err_p * in_window
meas tran t_last_n when err_n_w=0.05 fall=last
meas tran t_last_p when err_p_w=0.05 fall=last

* largest error from 5 ns after enable on, the margin left to the 5 % band
let late_w = err * (time gt 165e-9) * (time lt 245e-9)
let late = sentinel
meas tran late max late_w

let missing = 0
foreach m t_en v_sup n_on p_on n_off p_off u_n u_p idd idd_off vbn_off vbp_off t_last t_last_n t_last_p late r_n r_p
  if $m < -1e29
    echo "error: measure $m found nothing"
    let missing = missing + 1
  end
end

if missing = 0
  let settle_ns = (t_last - t_en) * 1e9
  let settle_n_ns = (t_last_n - t_en) * 1e9
  let settle_p_ns = (t_last_p - t_en) * 1e9
  let late_err_pct = late * 100
  let unit_n_ua = u_n * 1e6
  let unit_p_ua = u_p * 1e6
  let idd_ma = idd * 1e3
  let idd_off_ma = idd_off * 1e3
  let leak_n = 100 * n_off / n_on
  let leak_p = 100 * p_off / p_on
  let off_leak_pct = 0.5 * (leak_n + leak_p + abs(leak_n - leak_p))
  let off_bias_n_mv = vbn_off * 1e3
  let off_bias_p_mv = (v_sup - vbp_off) * 1e3
  let ramp_unit_n_ua = r_n * 1e6
  let ramp_unit_p_ua = r_p * 1e6
  echo "settle_ns = $&settle_ns"
  echo "settle_n_ns = $&settle_n_ns"
  echo "settle_p_ns = $&settle_p_ns"
  echo "late_err_pct = $&late_err_pct"
  echo "unit_n_ua = $&unit_n_ua"
  echo "unit_p_ua = $&unit_p_ua"
  echo "idd_ma = $&idd_ma"
  echo "off_leak_pct = $&off_leak_pct"
  echo "off_bias_n_mv = $&off_bias_n_mv"
  echo "off_bias_p_mv = $&off_bias_p_mv"
  echo "idd_off_ma = $&idd_off_ma"
  echo "ramp_unit_n_ua = $&ramp_unit_n_ua"
  echo "ramp_unit_p_ua = $&ramp_unit_p_ua"
else
  echo "error: $&missing measures missing, no figures printed"
end
.endc
.end
