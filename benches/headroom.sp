* headroom: every mirror output's margin over the model's saturation voltage
.include spice/coil.spice
.include spice/wire_loads.spice
.include spice/phase_shifter.spice
.param vdd=1.2

Vsupply vdd 0 {vdd}
Venable enable_source 0 {vdd}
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

* kick to start the tank at 0.5 ns
Ikick xdut.tank_n xdut.tank_p pwl(0 0 0.5n 0 0.501n 3m 0.6n 3m 0.601n 0)

* Sign-off renumbers the devices inside the blocks, so their own vdss is out of reach. Each
* device under test gets a twin of the same size here, whose terminals copy the device's own
* through E-sources with the twin's source on ground, so that the twin's vdss is the device's.
* The twin draws nothing from the circuit.
.subckt twin_n d g s b w=1u l=1u ng=1
Edrain dt 0 d s 1
Egate gt 0 g s 1
Ebulk bt 0 b s 1
Xm dt gt 0 bt sg13_lv_nmos w={w} l={l} ng={ng}
.ends twin_n

.subckt twin_p d g s b w=1u l=1u ng=1
Edrain dt 0 d s 1
Egate gt 0 g s 1
Ebulk bt 0 b s 1
Xm dt gt 0 bt sg13_lv_pmos w={w} l={l} ng={ng}
.ends twin_p

* bias
Xn_bias_mm1 xdut.xbias.x xdut.xbias.s 0 0 twin_n w=1u l=0.5u ng=1
Xp_bias_mpr xdut.xbias.d2 xdut.xbias.pmr vdd vdd twin_p w=24u l=0.5u ng=2
Xp_bias_mp1 xdut.xbias.x xdut.xbias.pmr vdd vdd twin_p w=16.8u l=0.5u ng=2
Xp_bias_mpq xdut.xbias.nq xdut.xbias.pmr vdd vdd twin_p w=81.6u l=0.5u ng=12
Xn_bias_mnq xdut.xbias.pp xdut.xbias.nq 0 0 twin_n w=10u l=0.5u ng=5
Xp_bias_mpn xdut.xbias.pnd xdut.xbias.pp vdd vdd twin_p w=80u l=0.25u ng=16
Xn_bias_mnp xdut.xbias.npd xdut.xbias.nq 0 0 twin_n w=40u l=0.5u ng=20

* injector: sinks and the sink diode's source
Xn_injector_m3 xdut.xinjector.source_p xdut.xinjector.sink_gate 0 0 twin_n w=147u l=0.25u ng=15
Xn_injector_m4 xdut.xinjector.source_n xdut.xinjector.sink_gate 0 0 twin_n w=147u l=0.25u ng=15
Xp_injector_m8 xdut.xinjector.sink_gate xdut.bias_p vdd vdd twin_p w=24u l=0.5u ng=12

* oscillator: tail and its two mirror stages
Xn_oscillator_m6 xdut.xoscillator.pair_source xdut.xoscillator.tail_gate 0 0 twin_n w=162u l=0.25u ng=18
Xp_oscillator_m3 xdut.xoscillator.tail_gate xdut.xoscillator.source_gate vdd vdd twin_p w=80u l=0.25u ng=8
Xn_oscillator_m5 xdut.xoscillator.source_gate xdut.bias_n 0 0 twin_n w=4u l=0.5u ng=1

* buffer
Xn_buffer_m5 xdut.xbuffer.tail xdut.xbuffer.ntb 0 0 twin_n w=440u l=0.13u ng=110
Xn_buffer_m6 xdut.xbuffer.pref xdut.bias_n 0 0 twin_n w=2u l=0.5u ng=2
Xp_buffer_m10 xdut.xbuffer.vbg xdut.xbuffer.pref vdd vdd twin_p w=104u l=0.18u ng=26

* selector: tails and bleeds of both paths, and the shared reference legs (Mts is a switch)
Xn_selector_mt1i xdut.xselector.t1i xdut.xselector.ntb 0 0 twin_n w=200u l=0.13u ng=50
Xn_selector_mtmi xdut.xselector.tmi xdut.xselector.ntb 0 0 twin_n w=152u l=0.13u ng=38
Xn_selector_mt2i xdut.xselector.t2i xdut.xselector.ntb 0 0 twin_n w=220u l=0.13u ng=55
Xn_selector_mt3i xdut.xselector.t3i xdut.xselector.ntb 0 0 twin_n w=640u l=0.13u ng=160
Xn_selector_mt1q xdut.xselector.t1q xdut.xselector.ntb 0 0 twin_n w=200u l=0.13u ng=50
Xn_selector_mtmq xdut.xselector.tmq xdut.xselector.ntb 0 0 twin_n w=152u l=0.13u ng=38
Xn_selector_mt2q xdut.xselector.t2q xdut.xselector.ntb 0 0 twin_n w=220u l=0.13u ng=55
Xn_selector_mt3q xdut.xselector.t3q xdut.xselector.ntb 0 0 twin_n w=640u l=0.13u ng=160
Xp_selector_mbuip xdut.xselector.ui_p xdut.xselector.pbl vdd vdd twin_p w=16u l=0.13u ng=8
Xp_selector_mbuin xdut.xselector.ui_n xdut.xselector.pbl vdd vdd twin_p w=16u l=0.13u ng=8
Xp_selector_mbwip xdut.xselector.wi_p xdut.xselector.pbl vdd vdd twin_p w=8u l=0.13u ng=4
Xp_selector_mbwin xdut.xselector.wi_n xdut.xselector.pbl vdd vdd twin_p w=8u l=0.13u ng=4
Xp_selector_mbvip xdut.xselector.vi_p xdut.xselector.pbl vdd vdd twin_p w=8u l=0.13u ng=4
Xp_selector_mbvin xdut.xselector.vi_n xdut.xselector.pbl vdd vdd twin_p w=8u l=0.13u ng=4
Xp_selector_mbuqp xdut.xselector.uq_p xdut.xselector.pbl vdd vdd twin_p w=16u l=0.13u ng=8
Xp_selector_mbuqn xdut.xselector.uq_n xdut.xselector.pbl vdd vdd twin_p w=16u l=0.13u ng=8
Xp_selector_mbwqp xdut.xselector.wq_p xdut.xselector.pbl vdd vdd twin_p w=8u l=0.13u ng=4
Xp_selector_mbwqn xdut.xselector.wq_n xdut.xselector.pbl vdd vdd twin_p w=8u l=0.13u ng=4
Xp_selector_mbvqp xdut.xselector.vq_p xdut.xselector.pbl vdd vdd twin_p w=8u l=0.13u ng=4
Xp_selector_mbvqn xdut.xselector.vq_n xdut.xselector.pbl vdd vdd twin_p w=8u l=0.13u ng=4
Xp_selector_mblp xdut.xselector.dp xdut.xselector.pbl vdd vdd twin_p w=132u l=0.13u ng=33
Xp_selector_mbln xdut.xselector.dn xdut.xselector.pbl vdd vdd twin_p w=132u l=0.13u ng=33
Xn_selector_mbls xdut.xselector.pbl xdut.bias_n 0 0 twin_n w=4u l=0.5u ng=4
Xn_selector_mrs xdut.xselector.pref xdut.bias_n 0 0 twin_n w=4u l=0.5u ng=4
Xp_selector_mrf xdut.xselector.ntb xdut.xselector.pref vdd vdd twin_p w=124u l=0.25u ng=31

* driven injector device over the cycle
Xn_cycle_m1 xdut.tank_p xdut.xinjector.gate_p xdut.xinjector.source_p 0 twin_n w=80u l=0.13u ng=16

.control
set num_threads=1
let sentinel = 1e30
let missing = 0

* quiescent margins, reference on but the tank not yet started
op

* bias
let least_bias = sentinel
foreach dev bias_mm1 bias_mnq bias_mnp
  set twin = xn_$dev
  let m = sentinel
  let m = 1000 * (v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_nmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_bias
    let least_bias = m
  end
end
foreach dev bias_mpr bias_mp1 bias_mpq bias_mpn
  set twin = xp_$dev
  let m = sentinel
  let m = 1000 * (-v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_pmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_bias
    let least_bias = m
  end
end

* injector
let least_injector = sentinel
foreach dev injector_m3 injector_m4
  set twin = xn_$dev
  let m = sentinel
  let m = 1000 * (v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_nmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_injector
    let least_injector = m
  end
end
foreach dev injector_m8
  set twin = xp_$dev
  let m = sentinel
  let m = 1000 * (-v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_pmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_injector
    let least_injector = m
  end
end

* oscillator
let least_oscillator = sentinel
foreach dev oscillator_m6 oscillator_m5
  set twin = xn_$dev
  let m = sentinel
  let m = 1000 * (v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_nmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_oscillator
    let least_oscillator = m
  end
end
foreach dev oscillator_m3
  set twin = xp_$dev
  let m = sentinel
  let m = 1000 * (-v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_pmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_oscillator
    let least_oscillator = m
  end
end

* buffer
let least_buffer = sentinel
foreach dev buffer_m5 buffer_m6
  set twin = xn_$dev
  let m = sentinel
  let m = 1000 * (v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_nmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_buffer
    let least_buffer = m
  end
end
foreach dev buffer_m10
  set twin = xp_$dev
  let m = sentinel
  let m = 1000 * (-v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_pmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_buffer
    let least_buffer = m
  end
end

* selector
let least_selector = sentinel
foreach dev selector_mt1i selector_mtmi selector_mt2i selector_mt3i selector_mt1q selector_mtmq selector_mt2q selector_mt3q selector_mbls selector_mrs
  set twin = xn_$dev
  let m = sentinel
  let m = 1000 * (v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_nmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_selector
    let least_selector = m
  end
end
foreach dev selector_mbuip selector_mbuin selector_mbwip selector_mbwin selector_mbvip selector_mbvin selector_mbuqp selector_mbuqn selector_mbwqp selector_mbwqn selector_mbvqp selector_mbvqn selector_mblp selector_mbln selector_mrf
  set twin = xp_$dev
  let m = sentinel
  let m = 1000 * (-v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_pmos[vdss]))
  if m > 1e29
    echo "error: no margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev $&m mV"
  if m < least_selector
    let least_selector = m
  end
end

set missing_op = "$&missing"
* the op plot's vectors are gone once the transient runs, so the minima move to variables
set bias_mv = "$&least_bias"
set injector_mv = "$&least_injector"
set oscillator_mv = "$&least_oscillator"
set buffer_mv = "$&least_buffer"
set selector_mv = "$&least_selector"

* Over the cycle: the driven injector device, the sinks and the oscillator's tail, from 20 ns
* to 25 ns after a kick. Vtune sits at mid-supply, so the state may beat instead of lock, and
* a beat sweeps every phase between tank and reference, which covers any locked state.
save xdut.tank_p xdut.tank_n xn_cycle_m1.dt xn_injector_m3.dt xn_injector_m4.dt xn_oscillator_m6.dt
save @n.xn_cycle_m1.xm.nsg13_lv_nmos[vdss] @n.xn_injector_m3.xm.nsg13_lv_nmos[vdss]
save @n.xn_injector_m4.xm.nsg13_lv_nmos[vdss] @n.xn_oscillator_m6.xm.nsg13_lv_nmos[vdss]
tran 1p 25n 0 5p
let sentinel = 1e30
let missing = $missing_op
let least_cycle = sentinel
foreach dev cycle_m1 injector_m3 injector_m4 oscillator_m6
  set twin = xn_$dev
  let m = sentinel
  let margin = 1000 * (v({$twin}.dt) - abs(@n.{$twin}.xm.nsg13_lv_nmos[vdss]))
  meas tran m min margin from=20n to=25n
  if m > 1e29
    echo "error: no cycle margin for $dev"
    let missing = missing + 1
  end
  echo "note: $dev over the cycle $&m mV"
  if m < least_cycle
    let least_cycle = m
  end
end
meas tran tank_max max v(xdut.tank_p) from=20n to=25n
meas tran tank_min min v(xdut.tank_p) from=20n to=25n
echo "note: tank_p from $&tank_min V to $&tank_max V"

if missing = 0
  let headroom_mv = least_cycle
  foreach value $bias_mv $injector_mv $oscillator_mv $buffer_mv $selector_mv
    if $value < headroom_mv
      let headroom_mv = $value
    end
  end
  echo "headroom_bias_mv = $bias_mv"
  echo "headroom_injector_mv = $injector_mv"
  echo "headroom_oscillator_mv = $oscillator_mv"
  echo "headroom_buffer_mv = $buffer_mv"
  echo "headroom_selector_mv = $selector_mv"
  echo "headroom_cycle_mv = $&least_cycle"
  echo "headroom_mv = $&headroom_mv"
else
  echo "error: $&missing margins missing, no figures printed"
end
.endc
.end
