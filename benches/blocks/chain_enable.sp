Level chain settling from enable, with the bias block
* The tank, the switch drives and the other blocks' mirror gates on the bias
* lines are ideal stand-ins. The bias block is the real one.

.include build/netlist/bias.spice
.include build/netlist/buffer.spice
.include build/netlist/polyphase.spice
.include build/netlist/selector.spice

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

* supplies, measured apart
vbuf vdd_buf 0 {vdd}
vsel vdd_sel 0 {vdd}
vaux vdd 0 {vdd}

* Tank running before enable, at half the lock bench's differential tank_*_v and at the DC level
* of the whole circuit's operating point, each at the corner
.param amp_tt=0.338 amp_cold=0.287 amp_hot=0.271 amp_ff=0.424
.param dc_tt=1.081 dc_cold=1.032 dc_hot=1.034 dc_ff=1.130
btp tank_p 0 v = (vdd > 1.23 ? dc_ff : (vdd > 1.17 ? dc_tt : (temper > 50 ? dc_hot : dc_cold))) + (vdd > 1.23 ? amp_ff : (vdd > 1.17 ? amp_tt : (temper > 50 ? amp_hot : amp_cold))) * sin(2*pi*5.8e9*time)
btn tank_n 0 v = (vdd > 1.23 ? dc_ff : (vdd > 1.17 ? dc_tt : (temper > 50 ? dc_hot : dc_cold))) - (vdd > 1.23 ? amp_ff : (vdd > 1.17 ? amp_tt : (temper > 50 ? amp_hot : amp_cold))) * sin(2*pi*5.8e9*time)

* enable from a kit buffer, rising at 2 ns
ven enable_source 0 pwl(0 0 2n 0 2.05n {vdd})
xenable enable enable_source vdd 0 sg13g2_buf_2

xbias vdd enable bias_n bias_p 0 bias

* Code 11. The drives follow enable as ideal levels, without the control
* block's delay.
vis i_straight 0 pwl(0 0 2n 0 2.05n {vdd})
vic i_cross 0 0
vqs q_straight 0 pwl(0 0 2n 0 2.05n {vdd})
vqc q_cross 0 0

xbuf vdd_buf tank_p tank_n buf_p buf_n bias_n bias_p 0 buffer
xpp buf_p buf_n i_p i_n q_p q_n 0 polyphase
xsel vdd_sel i_p i_n q_p q_n i_straight i_cross q_straight q_cross out_p out_n bias_n bias_p 0 selector

* injector and oscillator mirror gates on the lines, drains held
vdln dln 0 0.4
xln dln bias_n 0 0 sg13_lv_nmos w=64u l=0.5u ng=8
vdlp vdd dlp 0.6
xlp dlp bias_p vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8

* estimated wire loads
xwbias_n bias_n 0 cparasitic c=100f
xwbias_p bias_p 0 cparasitic c=100f
xwbp buf_p 0 cparasitic c=20f
xwbn buf_n 0 cparasitic c=20f
xwip i_p 0 cparasitic c=15f
xwin i_n 0 cparasitic c=15f
xwqp q_p 0 cparasitic c=15f
xwqn q_n 0 cparasitic c=15f
xwop out_p 0 cparasitic c=50f
xwon out_n 0 cparasitic c=50f

rlp out_p 0 50
rln out_n 0 50

.control
set num_threads=1
* The disabled chain leaves nodes floating behind open switches and off tails. rshunt gives
* them a path so that the operating point converges at ss_1p14V_m40C.
option gear reltol=1e-4 rshunt=1e12

* 64 points a period, 4 ps at most
let ts = 1/5.8e9/64
save vdd tank_p out_p enable bias_n bias_p vbuf#branch vsel#branch
save xbuf.ntb xbuf.vbg xbuf.gp xsel.ntb xsel.vbl xsel.vbp xsel.ai_p xsel.ci_p xsel.bi_p xsel.gi_p xsel.pbl xbuf.pref xsel.pref
tran $&ts 40n 0 4p
linearize

* every measure starts from a sentinel, so a failed one is caught
let sentinel = -1e30
let v_sup = sentinel
let t_en = sentinel
let i_buf_off = sentinel
let i_sel_off = sentinel
let i_buf = sentinel
let i_sel = sentinel
meas tran v_sup avg v(vdd) from=0 to=2n
let half = 0.5*v_sup
meas tran t_en when v(enable)=$&half rise=1 from=1n to=4n
meas tran i_buf_off avg i(vbuf) from=1n to=2n
meas tran i_sel_off avg i(vsel) from=1n to=2n
meas tran i_buf avg i(vbuf) from=35n to=40n
meas tran i_sel avg i(vsel) from=35n to=40n

* One window a period. Each window gives the out_p fundamental, its phase on
* the tank, and the mean of every bias node. The PMOS gate lines count from
* vdd, so their band is 2 % of the source-gate voltage.
let f0 = 5.8e9
let windows = floor(40n*f0)
let tail_windows = floor(5n*f0)
let first_tail = windows - tail_windows
let amp = vector(windows)
let phase = vector(windows)
let nodes = 13
let level = vector(windows*nodes)
let k = 0
while k < windows
  let i1 = k*64
  let i2 = i1 + 63
  let tw = time[i1,i2]
  let cw = cos(2*pi*f0*tw)
  let sw = sin(2*pi*f0*tw)
  let x = v(tank_p)[i1,i2]
  let ztank = 2*mean(x*cw) - j(2*mean(x*sw))
  let x = v(out_p)[i1,i2]
  let zout = 2*mean(x*cw) - j(2*mean(x*sw))
  let amp[k] = mag(zout)
  let phase[k] = (ph(zout) - ph(ztank))*180/pi
  let n = 0
  foreach node bias_n xbuf.ntb xbuf.vbg xbuf.gp xsel.ntb xsel.vbl xsel.vbp xsel.ai_p xsel.ci_p xsel.bi_p xsel.gi_p
    let level[n*windows + k] = mean(v($node)[i1,i2])
    let n = n + 1
  end
  foreach node bias_p xsel.pbl
    let level[n*windows + k] = v_sup - mean(v($node)[i1,i2])
    let n = n + 1
  end
  let k = k + 1
end

* final values over the last 5 ns, phase unwrapped around the last window
let amp_final = mean(amp[first_tail,windows - 1])
let reference = phase[windows - 1]
let phase = phase - 360*floor((phase - reference + 180)/360)
let phase_final = mean(phase[first_tail,windows - 1])

* Settled from the end of the last window outside the band. A band that is
* still crossed in the last 5 ns means no settling was found.
let last_amp = -1
let last_phase = -1
let k = 0
while k < windows
  if abs(amp[k]/amp_final - 1) > 0.02
    let last_amp = k
  end
  if abs(phase[k] - phase_final) > 2
    let last_phase = k
  end
  let k = k + 1
end

let missing = 0
foreach m v_sup t_en i_buf_off i_sel_off i_buf i_sel
  if $m < -1e29
    echo "ERROR: measure $m found nothing"
    let missing = missing + 1
  end
end
if amp_final < 1m
  echo "ERROR: no out_p carrier in the last 5 ns"
  let missing = missing + 1
end
if last_amp < 0
  echo "ERROR: out_p amplitude never outside its band, so no start was seen"
  let missing = missing + 1
end
if last_amp >= first_tail - 1
  echo "ERROR: out_p amplitude not settled in the run"
  let missing = missing + 1
end
if last_phase >= first_tail - 1
  echo "ERROR: out_p phase not settled in the run"
  let missing = missing + 1
end

* bias nodes, 2 % of their own final level
let node_settle = vector(nodes)
let n = 0
while n < nodes
  let base = n*windows
  let final = mean(level[base + first_tail,base + windows - 1])
  let last = -1
  let k = 0
  while k < windows
    if abs(level[base + k]/final - 1) > 0.02
      let last = k
    end
    let k = k + 1
  end
  if last < 0
    echo "ERROR: a bias node never left its band, so no start was seen"
    let missing = missing + 1
  end
  if last >= first_tail - 1
    echo "ERROR: a bias node not settled in the run"
    let missing = missing + 1
  end
  let node_settle[n] = ((last + 1)/f0 - t_en)*1e9
  let n = n + 1
end

if missing = 0
  let amp_settle_ns = ((last_amp + 1)/f0 - t_en)*1e9
  let phase_settle_ns = ((last_phase + 1)/f0 - t_en)*1e9
  if last_phase < 0
    let phase_settle_ns = 0
  end
  let pout_dbm = 10*log10(amp_final^2/100/1m)
  let phase_final = phase_final - 360*floor((phase_final + 180)/360)
  let idd_buffer_ma = -i_buf*1e3
  let idd_selector_ma = -i_sel*1e3
  let idd_chain_ma = idd_buffer_ma + idd_selector_ma
  let idd_off_ua = -(i_buf_off + i_sel_off)*1e6
  echo "amp_settle_ns = $&amp_settle_ns"
  echo "phase_settle_ns = $&phase_settle_ns"
  echo "pout_dbm = $&pout_dbm"
  echo "phase_final_deg = $&phase_final"
  echo "idd_buffer_ma = $&idd_buffer_ma"
  echo "idd_selector_ma = $&idd_selector_ma"
  echo "idd_chain_ma = $&idd_chain_ma"
  echo "idd_off_ua = $&idd_off_ua"
  let n = 0
  foreach node bias_n buffer_ntb buffer_vbg buffer_gate selector_ntb selector_vbl selector_vbp first_gate middle_gate driver_gate pair_gate bias_p selector_pbl
    let x = node_settle[n]
    echo "settle_ns_$node = $&x"
    let n = n + 1
  end

  * lag of the slowest block node behind the slower of the two lines
  let lines = node_settle[0]
  if node_settle[11] > lines
    let lines = node_settle[11]
  end
  let x = vecmax(node_settle) - lines
  echo "bias_lag_ns = $&x"
else
  echo "ERROR: $&missing measures missing, no figures printed"
end
.endc

.end
