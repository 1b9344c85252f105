Level chain at 5.8 GHz, with no probe inside a block, so that it runs on the drawn blocks
* The tank is two sines at the level that the lock bench reports at each
* corner, bias_n and bias_p are unit diodes fed by ideal 50 uA sources, and
* the switch drives are ideal levels. The drawn blocks carry their own wiring, so the
* estimated loads of chain.sp are left out.

.include build/netlist/buffer.spice
.include build/netlist/polyphase.spice
.include build/netlist/selector.spice

* Models, temperature and vdd come from the corner (run.tcl or sign-off)
.param vdd=1.2

* Tank peak a side, half the differential tank_*_v that the lock bench prints at each corner at
* the Vtune end where it is lower, and
* the tank's DC level from the whole circuit's operating point at that corner
.param amp_tt=0.338 amp_cold=0.287 amp_hot=0.271 amp_ff=0.424
.param dc_tt=1.081 dc_cold=1.032 dc_hot=1.034 dc_ff=1.130

* supplies, measured apart
vbuf vdd_buf 0 {vdd}
vsel vdd_sel 0 {vdd}
vaux vdd 0 {vdd}

* tank
btp tank_p 0 v = (vdd > 1.23 ? dc_ff : (vdd > 1.17 ? dc_tt : (temper > 50 ? dc_hot : dc_cold))) + (vdd > 1.23 ? amp_ff : (vdd > 1.17 ? amp_tt : (temper > 50 ? amp_hot : amp_cold))) * sin(2*pi*5.8e9*time)
btn tank_n 0 v = (vdd > 1.23 ? dc_ff : (vdd > 1.17 ? dc_tt : (temper > 50 ? dc_hot : dc_cold))) - (vdd > 1.23 ? amp_ff : (vdd > 1.17 ? amp_tt : (temper > 50 ? amp_hot : amp_cold))) * sin(2*pi*5.8e9*time)

* bias
ibn vdd bias_n 50u
xbn bias_n bias_n 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ibp bias_p 0 50u
xbp bias_p bias_p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* Code 11 until 8.2 ns, then 01, 00 at 12.2 ns and 10 at 16.2 ns
vis i_straight 0 pwl(0 {vdd} 8.2n {vdd} 8.25n 0 16.2n 0 16.25n {vdd})
vic i_cross 0 pwl(0 0 8.2n 0 8.25n {vdd} 16.2n {vdd} 16.25n 0)
vqs q_straight 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0)
vqc q_cross 0 pwl(0 0 12.2n 0 12.25n {vdd})

xbuf vdd_buf tank_p tank_n buf_p buf_n bias_n bias_p 0 buffer
xpp buf_p buf_n i_p i_n q_p q_n 0 polyphase
xsel vdd_sel i_p i_n q_p q_n i_straight i_cross q_straight q_cross out_p out_n bias_n bias_p 0 selector

rlp out_p 0 50
rln out_n 0 50

* probe for the output impedance, AC only
iz 0 out_p dc 0 ac 1

.control
set num_threads=1
option gear reltol=1e-4
op
let x = v(xsel.vbl)
echo tap_vbl_v = $&x
let x = v(xsel.vbp)
echo tap_vbp_v = $&x

* output node at the operating point, code 11, without the 50 ohm load
ac lin 1 5.8g 5.8g
let zl = v(out_p)
let zchip = 1/(1/zl - 1/50)
let x = real(zchip)
set zout_re = "$&x"
let x = imag(zchip)
set zout_im = "$&x"
let x = mag(zl)
set zout_load = "$&x"

* 64 points a period, 4 ps at most
let ts = 1/5.8e9/64
save tank_p tank_n buf_p buf_n i_p i_n q_p q_n out_p out_n vbuf#branch vsel#branch btp#branch
save xbuf.gp xsel.si_p xsel.ai_p xsel.ui_p xsel.bi_p xsel.vi_p xsel.gi_p xsel.gq_p xsel.dp xsel.dn
save xsel.aq_p xsel.uq_p xsel.bq_p xsel.vq_p xsel.ci_p xsel.wi_p xsel.cq_p xsel.wq_p
tran $&ts 20.2n 0 4p
linearize

let f0 = 5.8e9
let start = vector(4)
let start[0] = 6n
let start[1] = 10n
let start[2] = 14n
let start[3] = 18n
let phase = vector(4)
let pout = vector(4)
let balance = vector(4)
let cin = vector(4)
foreach k 0 1 2 3
  * twelve periods, fundamental by DFT
  let i1 = floor(start[$k]*f0 + 0.5)*64
  let i2 = i1 + 12*64 - 1
  let tw = time[i1,i2]
  let cw = cos(2*pi*f0*tw)
  let sw = sin(2*pi*f0*tw)
  let x = v(tank_p)[i1,i2]
  let ztank = 2*mean(x*cw) - j(2*mean(x*sw))
  let x = v(out_p)[i1,i2]
  let zout = 2*mean(x*cw) - j(2*mean(x*sw))
  let pout[$k] = 10*log10(mag(zout)^2/100/1m)
  let x = v(out_n)[i1,i2]
  let zoutn = 2*mean(x*cw) - j(2*mean(x*sw))
  let balance[$k] = abs(20*log10(mag(zout)/mag(zoutn)))
  let dph = (ph(zout) - ph(ztank))*180/pi
  let phase[$k] = dph - 360*floor((dph + 180)/360)
  let x = -i(btp)[i1,i2]
  let cin[$k] = imag((2*mean(x*cw) - j(2*mean(x*sw)))/ztank)/(2*pi*f0)*1e15


  * levels along the chain, code 11
  if $k = 0
    let lv = vector(19)
    let n = 0
    foreach nd tank_p xbuf.gp buf_p i_p q_p xsel.si_p xsel.ai_p xsel.aq_p xsel.ui_p xsel.uq_p xsel.ci_p xsel.wi_p xsel.wq_p xsel.bi_p xsel.vi_p xsel.vq_p xsel.gi_p xsel.gq_p
      let x = v($nd)[i1,i2]
      let lv[n] = mag(2*mean(x*cw) - j(2*mean(x*sw)))
      let n = n + 1
    end
    let x = v(xsel.dp)[i1,i2]
    let sel_pk_v = mag(2*mean(x*cw) - j(2*mean(x*sw)))
    let x = v(buf_p)[i1,i2]
    let buf_max_v = vecmax(x)
    let buf_min_v = vecmin(x)
    let x = v(i_p)[i1,i2]
    let zi = 2*mean(x*cw) - j(2*mean(x*sw))
    let x = v(q_p)[i1,i2]
    let zq = 2*mean(x*cw) - j(2*mean(x*sw))
    let x = v(xsel.si_p)[i1,i2]
    let zs = 2*mean(x*cw) - j(2*mean(x*sw))
    * the switch and what it drives act as one RC pole
    let sw_pole_ghz = f0/tan(ph(zi) - ph(zs))/1e9
    let iq_phase_deg = (ph(zq) - ph(zi))*180/pi
    let iq_phase_deg = iq_phase_deg - 360*floor((iq_phase_deg + 180)/360)
    let x = v(out_p)[i1,i2] - v(out_n)[i1,i2]
    let pdiff_dbm = 10*log10(mag(2*mean(x*cw) - j(2*mean(x*sw)))^2/200/1m)
    let x = -i(btp)[i1,i2]
    let zit = 2*mean(x*cw) - j(2*mean(x*sw))
    let cin_tank_ff = imag(zit/ztank)/(2*pi*f0)*1e15
    let rin_tank_kohm = 1/real(zit/ztank)/1e3
    let idd_buffer_ma = -mean(i(vbuf)[i1,i2])*1e3
    let idd_selector_ma = -mean(i(vsel)[i1,i2])*1e3
  end
end

* report
let n = 0
foreach name tank buffer_gate buffer_out filter_i filter_q switch_out first_gate_i first_gate_q first_out_i first_out_q middle_gate_i middle_out_i middle_out_q driver_gate_i driver_out_i driver_out_q pair_gate_i pair_gate_q
  let x = lv[n]
  echo level_$name = $&x
  let n = n + 1
end
echo level_drain = $&sel_pk_v
echo buf_max_v = $&buf_max_v
echo buf_min_v = $&buf_min_v
echo iq_phase_deg = $&iq_phase_deg
echo sw_pole_ghz = $&sw_pole_ghz
let x = pout[0]
echo pout_dbm_11 = $&x
let x = pout[1]
echo pout_dbm_01 = $&x
let x = pout[2]
echo pout_dbm_00 = $&x
let x = pout[3]
echo pout_dbm_10 = $&x
let x = vecmin(pout)
echo pout_min_dbm = $&x
let x = vecmax(pout) - vecmin(pout)
echo pout_spread_db = $&x
echo pdiff_dbm_11 = $&pdiff_dbm
* out_p against out_n, worst code
let x = vecmax(balance)
echo balance_db = $&x

* quadrant steps 11 to 01 to 00 to 10 to 11, each should be +90
let x = phase[1] - phase[0]
let x = x - 360*floor(x/360)
echo step_deg_11_01 = $&x
let x = phase[2] - phase[1]
let x = x - 360*floor(x/360)
echo step_deg_01_00 = $&x
let x = phase[3] - phase[2]
let x = x - 360*floor(x/360)
echo step_deg_00_10 = $&x
let x = phase[0] - phase[3]
let x = x - 360*floor(x/360)
echo step_deg_10_11 = $&x

echo zout_re_ohm = $zout_re
echo zout_im_ohm = $zout_im
echo zout_with_load_ohm = $zout_load
echo cin_tank_ff = $&cin_tank_ff
echo rin_tank_kohm = $&rin_tank_kohm
let x = vecmax(cin) - vecmin(cin)
echo cin_tank_spread_ff = $&x
echo idd_buffer_ma = $&idd_buffer_ma
echo idd_selector_ma = $&idd_selector_ma
let x = idd_buffer_ma + idd_selector_ma
echo idd_chain_ma = $&x
.endc

.end
