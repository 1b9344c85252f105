Level chain of buffer, polyphase filter and selector at 5.8 GHz
* Stand-ins for the neighbouring blocks are ideal: the tank is two sines,
* bias_n and bias_p are unit diodes fed by ideal 50 uA sources, and the
* switch drives are ideal levels. Wire loads are the top level's estimates.

.include build/netlist/buffer.spice
.include build/netlist/polyphase.spice
.include build/netlist/selector.spice

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

* The locked oscillator gives 0.40 V peak a side at 1.2 V and 1.26 V and
* 0.35 V at 1.14 V, around 0.9 V.
.param tank_amp={vdd < 1.19 ? 0.35 : 0.40}

* supplies, measured apart
vbuf vdd_buf 0 {vdd}
vsel vdd_sel 0 {vdd}
vaux vdd 0 {vdd}

* tank
vtp tank_p 0 sin(0.9 {tank_amp} 5.8g 0 0 0)
vtn tank_n 0 sin(0.9 {-tank_amp} 5.8g 0 0 0)

* bias
ibn vdd bias_n 50u
xbn bias_n bias_n 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ibp bias_p 0 50u
xbp bias_p bias_p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* Code 11 until 12.2 ns, then 01, 00 at 17.2 ns and 10 at 22.2 ns. The
* selector takes several ns to settle from the operating point under full
* drive, so the first window starts at 10 ns.
vis i_straight 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0 22.2n 0 22.25n {vdd})
vic i_cross 0 pwl(0 0 12.2n 0 12.25n {vdd} 22.2n {vdd} 22.25n 0)
vqs q_straight 0 pwl(0 {vdd} 17.2n {vdd} 17.25n 0)
vqc q_cross 0 pwl(0 0 17.2n 0 17.25n {vdd})

xbuf vdd_buf tank_p tank_n buf_p buf_n bias_n bias_p 0 buffer
xpp buf_p buf_n i_p i_n q_p q_n 0 polyphase
xsel vdd_sel i_p i_n q_p q_n i_straight i_cross q_straight q_cross out_p out_n bias_n bias_p 0 selector

* estimated wire loads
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
option gear reltol=1e-4
op

* threshold and overdrive references from the operating point
let vth = @n.xsel.xm1.nsg13_lv_nmos[vth]
set vth_switch = "$&vth"
let vth = @n.xsel.xm9.nsg13_lv_nmos[vth]
set vth_pair = "$&vth"
let vth = @n.xbuf.xm1.nsg13_lv_nmos[vth]
set vth_bpair = "$&vth"
let vth = @n.xbuf.xm3.nsg13_lv_nmos[vth]
set vth_cascode = "$&vth"
let vov = v(xbuf.ntb) - @n.xbuf.xm5.nsg13_lv_nmos[vth]
set vov_btail = "$&vov"
let vov = v(xsel.ntb) - @n.xsel.xm13.nsg13_lv_nmos[vth]
set vov_stail = "$&vov"
let vov = v(xsel.pbl) + abs(@n.xsel.xm17.nsg13_lv_pmos[vth])
set pbl_edge = "$&vov"
let vs = v(vdd)
set vsupply = "$&vs"

* 64 points a period, 4 ps at most
let ts = 1/5.8e9/64
save tank_p buf_p buf_n i_p i_n q_p q_n out_p out_n vbuf#branch vsel#branch vtp#branch
save xsel.si_p xsel.si_n xsel.sq_p xsel.sq_n xsel.gi_p xsel.gi_n xsel.gq_p xsel.gq_n xsel.dp xsel.dn xsel.ti xsel.tq
save xbuf.gp xbuf.gn xbuf.cp xbuf.cn xbuf.tail xbuf.vcas
tran $&ts 27.2n 0 4p
linearize

let f0 = 5.8e9
let start = vector(4)
let start[0] = 10n
let start[1] = 15n
let start[2] = 20n
let start[3] = 25n
let phase = vector(4)
let pout = vector(4)
let sat_pair = 1
let sat_bpair = 1
let sat_cascode = 1
let sat_btail = 1
let sat_stail = 1
let sat_bleed = 1
let swmax = -1
let cin = vector(4)
let iqph = vector(4)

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
  let dph = (ph(zout) - ph(ztank))*180/pi
  let x = -i(vtp)[i1,i2]
  let cin[$k] = imag((2*mean(x*cw) - j(2*mean(x*sw)))/ztank)/(2*pi*f0)*1e15
  let phase[$k] = dph - 360*floor((dph + 180)/360)

  * The pair's Cgd feeds the summed drains back into the filter, so the
  * filter's quadrature moves with the code. The mean over the codes counts.
  let x = v(i_p)[i1,i2]
  let zik = 2*mean(x*cw) - j(2*mean(x*sw))
  let x = v(q_p)[i1,i2]
  let zqk = 2*mean(x*cw) - j(2*mean(x*sw))
  let dph = (ph(zqk) - ph(zik))*180/pi
  let iqph[$k] = dph - 360*floor((dph + 180)/360)

  * saturation margins, Vds - (Vgs - Vth) at the worst point
  let m = vecmin(v(xsel.dn)[i1,i2] - v(xsel.gi_p)[i1,i2]) + $vth_pair
  if m < sat_pair
    let sat_pair = m
  end
  let m = vecmin(v(xsel.dp)[i1,i2] - v(xsel.gi_n)[i1,i2]) + $vth_pair
  if m < sat_pair
    let sat_pair = m
  end
  let m = vecmin(v(xsel.dn)[i1,i2] - v(xsel.gq_p)[i1,i2]) + $vth_pair
  if m < sat_pair
    let sat_pair = m
  end
  let m = vecmin(v(xsel.dp)[i1,i2] - v(xsel.gq_n)[i1,i2]) + $vth_pair
  if m < sat_pair
    let sat_pair = m
  end
  let m = vecmin(v(xbuf.cp)[i1,i2] - v(xbuf.gp)[i1,i2]) + $vth_bpair
  if m < sat_bpair
    let sat_bpair = m
  end
  let m = vecmin(v(xbuf.cn)[i1,i2] - v(xbuf.gn)[i1,i2]) + $vth_bpair
  if m < sat_bpair
    let sat_bpair = m
  end
  let m = vecmin(v(buf_n)[i1,i2] - v(xbuf.vcas)[i1,i2]) + $vth_cascode
  if m < sat_cascode
    let sat_cascode = m
  end
  let m = vecmin(v(buf_p)[i1,i2] - v(xbuf.vcas)[i1,i2]) + $vth_cascode
  if m < sat_cascode
    let sat_cascode = m
  end
  let m = vecmin(v(xbuf.tail)[i1,i2]) - $vov_btail
  if m < sat_btail
    let sat_btail = m
  end
  let m = vecmin(v(xsel.ti)[i1,i2]) - $vov_stail
  if m < sat_stail
    let sat_stail = m
  end
  let m = vecmin(v(xsel.tq)[i1,i2]) - $vov_stail
  if m < sat_stail
    let sat_stail = m
  end
  let m = $pbl_edge - vecmax(v(xsel.dp)[i1,i2])
  if m < sat_bleed
    let sat_bleed = m
  end
  let m = $pbl_edge - vecmax(v(xsel.dn)[i1,i2])
  if m < sat_bleed
    let sat_bleed = m
  end

  * highest source or drain voltage of any switch
  foreach nd i_p i_n q_p q_n xsel.si_p xsel.si_n xsel.sq_p xsel.sq_n
    let m = vecmax(v($nd)[i1,i2])
    if m > swmax
      let swmax = m
    end
  end

  * levels along the chain for code 11
  if $k = 0
    let tank_pk_v = mag(ztank)
    let x = v(xbuf.gp)[i1,i2]
    let buf_gate_pk_v = mag(2*mean(x*cw) - j(2*mean(x*sw)))
    let x = v(buf_p)[i1,i2]
    let buf_pk_v = mag(2*mean(x*cw) - j(2*mean(x*sw)))
    let buf_max_v = vecmax(x)
    let buf_min_v = vecmin(x)
    let x = v(i_p)[i1,i2]
    let zi = 2*mean(x*cw) - j(2*mean(x*sw))
    let x = v(q_p)[i1,i2]
    let zq = 2*mean(x*cw) - j(2*mean(x*sw))
    let x = v(xsel.si_p)[i1,i2]
    let zs = 2*mean(x*cw) - j(2*mean(x*sw))
    let x = v(xsel.gi_p)[i1,i2]
    let zg = 2*mean(x*cw) - j(2*mean(x*sw))
    let x = v(xsel.gq_p)[i1,i2]
    let zgq = 2*mean(x*cw) - j(2*mean(x*sw))
    let i_pk_v = mag(zi)
    let q_pk_v = mag(zq)
    let qi_ratio_db = 20*log10(mag(zq)/mag(zi))
    let iq_phase_deg = (ph(zq) - ph(zi))*180/pi
    let iq_phase_deg = iq_phase_deg - 360*floor((iq_phase_deg + 180)/360)
    let gate_pk_v = mag(zg)
    if mag(zgq) < gate_pk_v
      let gate_pk_v = mag(zgq)
    end
    let gate_loss_db = 20*log10(mag(zg)/mag(zi))
    * the switch and its load act as one RC pole
    let lag = (ph(zi) - ph(zs))
    let sw_pole_ghz = f0/tan(lag)/1e9
    let x = v(xsel.dp)[i1,i2]
    let sel_pk_v = mag(2*mean(x*cw) - j(2*mean(x*sw)))
    let x = v(out_p)[i1,i2] - v(out_n)[i1,i2]
    let pdiff_dbm = 10*log10(mag(2*mean(x*cw) - j(2*mean(x*sw)))^2/200/1m)
    let x = -i(vtp)[i1,i2]
    let zit = 2*mean(x*cw) - j(2*mean(x*sw))
    let cin_tank_ff = imag(zit/ztank)/(2*pi*f0)*1e15
    let rin_tank_kohm = 1/real(zit/ztank)/1e3
    let idd_buffer_ma = -mean(i(vbuf)[i1,i2])*1e3
    let idd_selector_ma = -mean(i(vsel)[i1,i2])*1e3
  end
end

* report
echo tank_pk_v = $&tank_pk_v
echo buf_gate_pk_v = $&buf_gate_pk_v
echo buf_pk_v = $&buf_pk_v
echo buf_max_v = $&buf_max_v
echo buf_min_v = $&buf_min_v
echo i_pk_v = $&i_pk_v
echo q_pk_v = $&q_pk_v
echo qi_ratio_db = $&qi_ratio_db
echo iq_phase_deg = $&iq_phase_deg
let x = mean(iqph)
echo iq_phase_mean_deg = $&x
let x = vecmax(iqph) - vecmin(iqph)
echo iq_phase_code_spread_deg = $&x
echo gate_pk_v = $&gate_pk_v
echo gate_loss_db = $&gate_loss_db
echo sw_pole_ghz = $&sw_pole_ghz
echo sel_pk_v = $&sel_pk_v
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
let x = phase[0]
echo phase_deg_11 = $&x
let x = phase[1]
echo phase_deg_01 = $&x
let x = phase[2]
echo phase_deg_00 = $&x
let x = phase[3]
echo phase_deg_10 = $&x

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

echo cin_tank_ff = $&cin_tank_ff
echo rin_tank_kohm = $&rin_tank_kohm
* reverse isolation: tank load change over the codes
let x = vecmax(cin) - vecmin(cin)
echo cin_tank_spread_ff = $&x
echo idd_buffer_ma = $&idd_buffer_ma
echo idd_selector_ma = $&idd_selector_ma
let x = idd_buffer_ma + idd_selector_ma
echo idd_chain_ma = $&x
let x = $vsupply - swmax - $vth_switch
echo switch_overdrive_min_v = $&x
echo sat_pair_v = $&sat_pair
echo sat_buffer_pair_v = $&sat_bpair
echo sat_cascode_v = $&sat_cascode
echo sat_buffer_tail_v = $&sat_btail
echo sat_selector_tail_v = $&sat_stail
echo sat_bleed_v = $&sat_bleed
.endc

.end
