Phase shifter design
====================

The shared 5.8 GHz reference is injected into an LC oscillator. Inside its
locking range the oscillator runs at the reference frequency, and its phase
follows the detuning x = (f0 - finj) / dfL, where f0 is the free-running
frequency that Vtune sets and dfL the one-sided locking range. A cascoded
buffer takes the tank voltage, a two-stage RC polyphase filter makes I and Q,
and the selector adds them with the signs that the two code bits choose, so
each code puts the output in its own quadrant. This note covers the blocks
around the tank. The level chain is in ``chain.rst``, bias and control in
``bias_control.rst``.

Oscillator and coil
-------------------

The coil is a lumped model (``spice/coil.spice``) of a centre-tapped
differential inductor of 1.2 nH with Q = 12 at 5.8 GHz. Two coupled halves
of 0.4 nH (k = 0.5) carry series resistors for Q = 20, and a shunt resistor
across the ends gives Q = 30, which together make 12. It is not drawn.

The tank is fed from vdd through the centre tap and sits near vdd. The tap
is fed by R1, a 16 um by 1.11 um rppd of about 22 ohm, which drops 0.1 V of
the 4.7 mA that the pair and the injector's sinks draw, and M8, 100 um2 of
NMOS gate (about 1.4 pF), returns the common-mode current at the tap to vss.
The tank's DC level is about 1.03 V at tt. The cross-coupled NMOS pair
(40 um each at 0.13 um) stands on an NMOS tail M6 (198 um / 0.25 um) of
2.9 mA. The tail is mirrored 22:3 from the diode M7, which gets 400 uA
from the PMOS mirror M3 and M4 (2:1), whose diode is pulled by four bias_n
units in M5. Each mirror leg carries at least 200 uA, so the tail is up
about a nanosecond after bias_n.

The tank sits high for the injector. The first cut fed the tank from a PMOS
source at the tap and lifted the pair's common source by a resistor, which
put the tank near 0.7 V. Its trough then fell to the injector's source, and
the driven device ran in triode for part of every cycle
(``failures/injector_triode.rst``). Near vdd the trough stays at 0.55 V or
more at every corner, while the tank's peak stays under 1.65 V, so no
sg13_lv device sees more than 1.5 V from drain to source.

Tuning uses three sg13_hv_svaricap (w = 9.0 um, l = 0.8 um, Nx = 9), with
their gates on the tank and their wells on vtune. Under the tank swing the
widest device (Nx = 10, w = 9.74 um) gives 393 fF at Vtune = 0 and 233 fF
at 1.2 V at tt, a ratio of 1.69 (``benches/blocks/varactor_cv.sp``; 1.68 at
ss_1p14V_m40C and 1.76 at ff_1p26V_m40C). With the tank near vdd, the
gate-to-well voltage stays positive over most of the Vtune range, so the
varactors sit in accumulation at low Vtune and f0 moves only about
20 MHz over the lowest 0.3 V. The varactor size therefore puts vcentre in
the upper half of the range, where the slope is steeper, so that the low
Vtune end keeps room at the slow corners (``failures/vcentre_low_end.rst``).
The kit's symbol for the varactor netlists its pins in a different order
than its labels suggest, see ``failures/varactor_symbol.rst``, and its model
aborts transients above 52 C, see ``failures/varactor_hot_model.rst``.

Injector
--------

The reference drives an 80 um common-source NMOS (M1) on tank_p through
0.8 pF of cap_cmim; an identical device (M2) on tank_n is a dummy with its
gate at AC ground through a matched capacitor, so both tank sides carry the
same load. Each source sits on its own sink of 0.9 mA (M3 and M4, 120 um /
0.25 um) with 2 pF of bypass, so the DC current does not move when the
reference is applied, and the lock centre stays where the free-running
trim put it. The sinks run at about 7.5 uA/um, where their vdss is about
0.12 V. Their gate comes from a local diode M7 (40 um / 0.25 um) at
300 uA, fed by six bias_p units (M8), so the 0.5 pF of sink gate charges
within about a nanosecond.

The gates of M1 and M2 are biased through 1 kohm of rppd from a replica
M6 at 9/80 of M1, at the same current density, whose source stands on
2.3 kohm. The replica's 100 uA comes from a local mirror (M9 from two
bias_n units into the PMOS diode M10, copied by M5), because a bias_p unit
would need more voltage than the replica leaves above it. The replica's
source sits at about 0.23 V, and so do the sinks' drains.

.. list-table:: Core devices, from the schematic netlists
   :header-rows: 1

   * - Block
     - Device
     - Size (um)
     - Current
     - Function
   * - oscillator
     - M1, M2
     - 40 / 0.13
     - 1.45 mA each
     - cross-coupled pair
   * - oscillator
     - M6, M7
     - 198 / 0.25, 27 / 0.25
     - 2.9 mA, 0.4 mA
     - tail and its diode
   * - oscillator
     - M3, M4, M5
     - 80 / 0.25, 40 / 0.25, 4 / 0.5
     - 0.4 mA, 0.2 mA, 0.2 mA
     - PMOS mirror and bias_n sink
   * - oscillator
     - R1, M8
     - 16 / 1.11 rppd, 400 / 0.25
     - 4.7 mA
     - tap feed and decoupling
   * - injector
     - M1, M2
     - 80 / 0.13
     - 0.9 mA each
     - driven device and dummy
   * - injector
     - M3, M4, M7, M8
     - 120 / 0.25, 40 / 0.25, 24 / 0.5
     - 0.9 mA, 0.3 mA
     - sinks, their diode and its bias_p source
   * - injector
     - M6, M5, M10, M9, R3
     - 9 / 0.13, 8 / 0.25, 8 / 0.25, 2 / 0.5, 2.3 kohm
     - 0.1 mA
     - gate-bias replica and its mirror

Locking law
-----------

The lock follows the strong-injection law x = sqrt(1 - k^2) sin(theta) /
(1 + k cos(theta)), with k the injected current over the oscillator's. With
the oscillator and injector alone (stand-ins for the rest, run by hand) the
fit gave k = 0.23 and dfL = 141 MHz at tt and k = 0.46, dfL = 190 MHz at
ss_1p14V_m40C, and the tank moved 119 and 147 degrees between the Vtune ends
at -+0.75 dfL. The weak-injection limit would give only 2 asin(0.75) =
97 degrees, which is what the first oscillator showed.

Benches
-------

Every bench feeds rf_in from a 50 ohm source at -10 dBm available (0.2 V
peak open circuit), loads out_p and out_n with 50 ohm each, drives vtune
through 100 ohm and the logic pins through 100 ohm with 50 ps edges, and
takes its supply from {vdd}. The command benches (``benches/*.tcl``) share
``tcl/bench.tcl`` and the measurement library ``tcl/measure.tcl``.

The trim maps the free-running f0 over a Vtune staircase of eight points
spread evenly over the pin range (0.05 V to vdd - 0.05 V), 5 ns a point in
one transient, and reads vcentre where f0 = 5.8 GHz. Between the points the
map is a parabola through the bracketing pair and its nearer neighbour.
Against a map on a grid twice as fine it errs by at most 1.8 MHz (lock bench
trim at tt on the first cut's circuit), and the vcentre of the eight-point map
was within 0.3 mV of a twelve-point one.

The prediction locks a staircase at detunings of 40, 80, 115 and 150 MHz on
each side of the reference, read off the map, and fits the strong-injection
law to the states that lock. Each side walks outward from 40 MHz, so
that every state pulls in from a locked neighbour, and each state holds
12 to 14 ns. The fit takes the states that drift less than 4 degrees over their last 5 ns, because a state still pulling in lies within a few degrees of its final phase. For a locking range of 90 to 250 MHz a side
this always leaves a locked state beyond 45 degrees on each side, which is
what separates dfL from k; the states beyond the edge are dropped. The
Vtune ends are placed where the mapped f0 is 5.8 GHz -+ 0.75 dfL, but
never further out on a side than the outermost state of the prediction that
locked by the lock criterion. Where the locked range is off-centre or the
law does not fit the edges, the end on that side keeps a state that is
known to lock.

The lock bench then runs one record for both ends: code 11 at the low end
(26 ns from a kick), the other three codes 7 ns each, a move to the high end
on code 11 (26 ns), and the three codes again. Each state is judged over its
last 5 ns, and the phase, the output power and the second and third
harmonics of out_p are taken over its last 3 ns. Trim, prediction and ends
add up to 249 ns of simulated time at most.

The range bench trims and then bisects each edge of the locking range at
vcentre inside a bracket from 40 MHz to 296 MHz off the reference. Each
probe is a 30 ns run from a kick with the reference at the probe's
frequency. Seven probes bring the 256 MHz bracket to 2 MHz, and an eighth
confirms an end of the bracket that no probe has judged, so a side of the
range under 40 MHz or beyond 296 MHz stops the bench instead of giving a
false figure.

The settle bench trims and predicts like the lock bench and then runs each
state from enable low at the operating point, with enable rising at 2 ns
and the record ending at 34 ns. The phase of out_p against the reference is
tracked period by period. The final phase is taken only from a state that
is locked by the lock criterion over the last 5 ns of its record, and a
state that is not locked by then gives no time. The settling time is the
last time the phase is more than 5 degrees from the final value, counted
from enable.

A state is locked when its phase against the reference drifts less than
1 degree over the last 5 ns. A bench prints no phase or power for an
unlocked state, and a simulation that fails, a measure that finds nothing
or a trim that does not converge stops the bench with a non-zero exit.

Free-running starts where the start itself is under test (the startup
bench) are seeded with a differential charge on the tank of kT/C size,
60 uV on 1.26 pF a side. Trims, prediction, probes and the lock bench's
ends start from a large kick (0.3 V a side) instead, because they only need
a running oscillator. Steps are at most 5 ps.

The startup bench also gives each code's small-signal start-up margin. At
the enabled operating point it reads the gm of both pair devices and sweeps
the tank's differential admittance from 4 to 8 GHz through a 1 A AC probe.
Where the susceptance rises through zero the pair contributes -gm/2, so the
tank's own loss is the measured conductance plus gm/2, and the margin is
gm/2 over that loss. At tt the pair has 13.5 mS a device against 3.33 mS of
loss at 5.68 GHz, a margin of 2.03 for every code, because the buffer's
cascode keeps the selector off the tank (signoff sim startup on commit
1977420, schematic).
