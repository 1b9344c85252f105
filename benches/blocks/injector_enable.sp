Injector gate bias settling from enable, with the bias block
* The tank is an ideal stand-in at the lock bench's level and DC; the reference comes from
* 50 ohm at -10 dBm, and the bias block is the real one.

.include build/netlist/bias.spice
.include build/netlist/injector.spice

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

vdd vdd 0 {vdd}

* tank at the whole circuit's DC level, half the lock bench's differential level a side
.param amp_tt=0.338 amp_cold=0.287 amp_hot=0.271 amp_ff=0.424
.param dc_tt=1.081 dc_cold=1.032 dc_hot=1.034 dc_ff=1.130
btp tank_p 0 v = (vdd > 1.23 ? dc_ff : (vdd > 1.17 ? dc_tt : (temper > 50 ? dc_hot : dc_cold))) + (vdd > 1.23 ? amp_ff : (vdd > 1.17 ? amp_tt : (temper > 50 ? amp_hot : amp_cold))) * sin(2*pi*5.8e9*time)
btn tank_n 0 v = (vdd > 1.23 ? dc_ff : (vdd > 1.17 ? dc_tt : (temper > 50 ? dc_hot : dc_cold))) - (vdd > 1.23 ? amp_ff : (vdd > 1.17 ? amp_tt : (temper > 50 ? amp_hot : amp_cold))) * sin(2*pi*5.8e9*time)

vref rf_source 0 sin(0 0.2 5.8e9)
rref rf_source rf_in 50

* enable from a kit buffer, rising at 2 ns
ven enable_source 0 pwl(0 0 2n 0 2.05n {vdd})
xenable enable enable_source vdd 0 sg13g2_buf_2

xbias vdd enable bias_n bias_p 0 bias
xinj vdd rf_in tank_p tank_n bias_n bias_p 0 injector

* the other blocks' mirror gates on the lines, drains held
vdln dln 0 0.4
xln dln bias_n 0 0 sg13_lv_nmos w=64u l=0.5u ng=8
vdlp vdd dlp 0.6
xlp dlp bias_p vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
xwbias_n bias_n 0 cparasitic c=100f
xwbias_p bias_p 0 cparasitic c=100f

.control
set num_threads=1
option gear reltol=1e-4 rshunt=1e12

* 64 points a period
let ts = 1/5.8e9/64
save enable xinj.gate_bias xinj.source_p xinj.sink_gate
tran $&ts 40n 0 4p
linearize

* mean of each node over each reference period
let f0 = 5.8e9
let windows = floor(40n*f0)
let tail_windows = floor(5n*f0)
let first_tail = windows - tail_windows
let gate = vector(windows)
let source = vector(windows)
let k = 0
while k < windows
  let i1 = k*64
  let i2 = i1 + 63
  let gate[k] = mean(v(xinj.gate_bias)[i1,i2])
  let source[k] = mean(v(xinj.source_p)[i1,i2])
  let k = k + 1
end
let gate_final = mean(gate[first_tail,windows - 1])
let source_final = mean(source[first_tail,windows - 1])
let gate_held = gate[floor(1.5n*f0)]
let gate_at_4n = gate[floor(4n*f0)]
let gate_at_8n = gate[floor(8n*f0)]

* settled after the last period more than 5 mV off the final level; 2 ns is enable
let last_off = -1
let k = 0
while k < windows
  if abs(gate[k] - gate_final) > 5m
    let last_off = k
  end
  let k = k + 1
end
if last_off >= first_tail
  echo "error: gate_bias still moves more than 5 mV in the last 5 ns"
end
let gate_settle_ns = (last_off + 1)/f0*1e9 - 2
print gate_final source_final gate_held gate_at_4n gate_at_8n gate_settle_ns
.endc
.end
