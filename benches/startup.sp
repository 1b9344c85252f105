* startup: supply ramp, then enable, no injection, each code
.include spice/coil.spice
.include spice/wire_loads.spice
.include spice/phase_shifter.spice
.param vdd=1.2 code_i=1 code_q=1

* supply ramp, then enable at 4 ns
Vsupply vdd 0 pwl(0 0 2n {vdd})
Venable enable_source 0 pwl(0 0 4n 0 4.05n {vdd})
Renable enable_source enable 100
Vcode_i code_i_source 0 {code_i*vdd}
Rcode_i code_i_source code_i 100
Vcode_q code_q_source 0 {code_q*vdd}
Rcode_q code_q_source code_q 100
Vtune_source vtune_source 0 {vdd/2}
Rtune vtune_source vtune 100

* reference held quiet, source impedance kept
Rreference rf_in 0 50

Xdut vdd 0 rf_in vtune code_i code_q enable out_p out_n phase_shifter
Rload_p out_p 0 50
Rload_n out_n 0 50

* kT/C seed on the tank at enable: 60 uV differential on 1.26 pF a side, as 38 aC in 100 ps
Ikick xdut.tank_n xdut.tank_p pwl(0 0 4.2n 0 4.201n 0.38u 4.3n 0.38u 4.301n 0)

.control
set num_threads=1
option method=gear reltol=1e-4
let started = 0
let started_coarse = 0
foreach step 5p 50p
  foreach code 11 01 00 10
    if $code = 11
      alterparam code_i=1
      alterparam code_q=1
    end
    if $code = 01
      alterparam code_i=0
      alterparam code_q=1
    end
    if $code = 00
      alterparam code_i=0
      alterparam code_q=0
    end
    if $code = 10
      alterparam code_i=1
      alterparam code_q=0
    end
    reset
    save v(xdut.tank_p) v(xdut.tank_n) v(out_p)
    tran 1p 30n 0 $step
    let swing = v(xdut.tank_p) - v(xdut.tank_n)
    meas tran tank_pp pp swing from=27n to=30n
    meas tran out_pp pp v(out_p) from=27n to=30n
    if tank_pp > 0.4
      if $step = 5p
        let started = started + 1
      else
        let started_coarse = started_coarse + 1
      end
    end
    echo "code $code, step $step: tank $&tank_pp V pp, out_p $&out_pp V pp"
    destroy all
  end
end
print started
echo "started_codes = $&started"
echo "started_codes_50ps = $&started_coarse"
.endc
.end
