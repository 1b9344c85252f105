* control: truth table of the switch drives over every input combination
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/control.spice

* supply
vdd vdd 0 {vdd}

* input steps of 1 ns. Enable is low for the first four codes, high for the next
* four, and low again for the last step with both codes high.
ven en_src 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0)
vci ci_src 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd})
vcq cq_src 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0
+ 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd})

* kit buffers stand in for the upstream logic
xden enable en_src vdd 0 sg13g2_buf_2
xdci code_i ci_src vdd 0 sg13g2_buf_2
xdcq code_q cq_src vdd 0 sg13g2_buf_2

xdut vdd 0 enable code_i code_q i_straight i_cross q_straight q_cross control

* the selector's switch gates, about 60 fF each
xcis i_straight 0 cparasitic C=60f
xcic i_cross 0 cparasitic C=60f
xcqs q_straight 0 cparasitic C=60f
xcqc q_cross 0 cparasitic C=60f

.control
set num_threads=1
tran 1p 9n

* expected levels at the end of each step
compose want_is values 0 0 0 0 0 0 1 1 0
compose want_ic values 0 0 0 0 1 1 0 0 0
compose want_qs values 0 0 0 0 0 1 0 1 0
compose want_qc values 0 0 0 0 1 0 1 0 0

let supply = -1
meas tran supply find v(vdd) at=0.5n
let failures = 0
if supply < 0
  echo "error: supply measure failed"
  let failures = failures + 1
end

* sample every output 50 ps before the next step
let k = 0
while k < 9
  let tk = (k + 1) * 1e-9 - 50e-12
  let got_is = -1
  let got_ic = -1
  let got_qs = -1
  let got_qc = -1
  meas tran got_is find v(i_straight) at=$&tk
  meas tran got_ic find v(i_cross) at=$&tk
  meas tran got_qs find v(q_straight) at=$&tk
  meas tran got_qc find v(q_cross) at=$&tk
  let got = vector(4)
  let got[0] = got_is
  let got[1] = got_ic
  let got[2] = got_qs
  let got[3] = got_qc
  let want = vector(4)
  let want[0] = want_is[k]
  let want[1] = want_ic[k]
  let want[2] = want_qs[k]
  let want[3] = want_qc[k]
  let j = 0
  while j < 4
    if got[j] < 0
      echo "error: step $&k output $&j not measured"
      let failures = failures + 1
    else
      if want[j] > 0.5
        if got[j] < 0.9 * supply
          echo "miss: step $&k output $&j low"
          let failures = failures + 1
        end
      else
        if got[j] > 0.1 * supply
          echo "miss: step $&k output $&j high"
          let failures = failures + 1
        end
      end
    end
    let j = j + 1
  end
  let k = k + 1
end

* 10 to 90 % edges, first rise and first fall of each output
let lo = 0.1 * supply
let hi = 0.9 * supply
let edge = 0
foreach out i_straight i_cross q_straight q_cross
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise trig v($out) val=$&lo rise=1 targ v($out) val=$&hi rise=1
  meas tran t_fall trig v($out) val=$&hi fall=1 targ v($out) val=$&lo fall=1
  if t_rise <= 0
    echo "error: no rising edge on $out"
    let failures = failures + 1
  end
  if t_fall <= 0
    echo "error: no falling edge on $out"
    let failures = failures + 1
  end
  if t_rise > edge
    let edge = t_rise
  end
  if t_fall > edge
    let edge = t_fall
  end
end
let edge_ps = edge * 1e12

echo "failures = $&failures"
echo "edge_ps = $&edge_ps"
.endc
.end
