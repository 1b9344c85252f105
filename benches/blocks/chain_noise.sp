Added noise of buffer, polyphase filter and selector, .noise at the bias point
* Stand-ins for the neighbouring blocks are ideal: the tank is two sines,
* bias_n and bias_p are unit diodes fed by ideal 50 uA sources, and the
* switch drives are ideal levels. Wire loads are the top level's estimates.

.include build/netlist/buffer.spice
.include build/netlist/polyphase.spice
.include build/netlist/selector.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
* tank level from the lock bench at tt, DC from the whole circuit's operating point at tt
.param tank_amp=0.338 tank_dc=1.081

* supplies, measured apart
vbuf vdd_buf 0 {vdd}
vsel vdd_sel 0 {vdd}
vaux vdd 0 {vdd}

* tank
vtp tank_p 0 dc {tank_dc} ac 1 sin({tank_dc} {tank_amp} 5.8g 0 0 0)
vtn tank_n 0 sin({tank_dc} {-tank_amp} 5.8g 0 0 0)

* bias
ibn vdd bias_n 50u
xbn bias_n bias_n 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ibp bias_p 0 50u
xbp bias_p bias_p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* code 11
vis i_straight 0 {vdd}
vic i_cross 0 0
vqs q_straight 0 {vdd}
vqc q_cross 0 0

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

* rppd noise check: two 1 kohm rppd from a quiet source, 0.5 kohm at the tap
vquiet quiet 0 dc 0 ac 1
xrn1 quiet tap 0 rppd w=1u l=3.58u b=0 m=1
xrn2 tap 0 0 rppd w=1u l=3.58u b=0 m=1

.control
set num_threads=1
option gear reltol=1e-4
op

* rppd thermal noise against 4kTR, 500 ohm at 27 C, so typical corner only
noise v(tap) vquiet lin 1 10meg 10meg
let expected = sqrt(4*1.380649e-23*(273.15+27)*500.4)
let x = noise1.onoise_spectrum/expected
echo rppd_noise_ratio = $&x

* output noise at out_p, 10 MHz above the carrier
noise v(out_p) vtp lin 1 5.81g 5.81g
let vn = onoise_spectrum
let x = vn*1e9
echo noise_out_nv = $&x
let nd = 10*log10(vn^2/50/1m)
set noise_dbm = "$&nd"
echo noise_dbm_hz = $&nd

* carrier at out_p from a transient, once the selector has settled
let ts = 1/5.8e9/64
save out_p
tran $&ts 12.2n 0 4p
linearize
let f0 = 5.8e9
let i1 = floor(10n*f0 + 0.5)*64
let i2 = i1 + 12*64 - 1
let tw = time[i1,i2]
let x = v(out_p)[i1,i2]
let zout = 2*mean(x*cos(2*pi*f0*tw)) - j(2*mean(x*sin(2*pi*f0*tw)))
let pout = 10*log10(mag(zout)^2/100/1m)
echo pout_dbm_11 = $&pout
let floor = $noise_dbm - pout - 3
echo floor_dbc_hz = $&floor
.endc

.end
