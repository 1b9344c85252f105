* coil: lumped centre-tapped differential inductor, 1.2 nH, Q = 12 at 5.8 GHz

* Each half is 0.4 nH and the halves couple with k = 0.5, so tank_p to tank_n sees 2 x 0.4 x 1.5 = 1.2 nH.
* The series resistors alone give Q = 20 and the shunt resistor alone Q = 30, which combine to 12 at 5.8 GHz.
.subckt coil tank_p tank_n tap
Lhalf_p tank_p series_p 0.4n
Rhalf_p series_p tap 1.09
Lhalf_n tap series_n 0.4n
Rhalf_n series_n tank_n 1.09
Khalves Lhalf_p Lhalf_n 0.5
Rshunt tank_p tank_n 1312

* winding capacitance to the substrate
Cwinding_p tank_p 0 15f
Cwinding_n tank_n 0 15f
.ends coil
