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
is fed by R1, a 16 um by 1.8 um rppd of about 34 ohm, which drops about 0.17
V of the 5.2 mA that the pair and the injector's sinks draw, and M8, 100 um2
of NMOS gate (about 1.4 pF), returns the common-mode current at the tap to
vss. With the oscillator running, the tank's DC level is about 1.03 V at tt
(a free-running map of the whole circuit, run by hand). The cross-coupled
NMOS pair (35.2 um each at 0.13 um, eight fingers of 4.4 um) stands on an
NMOS tail M6 (162 um / 0.25 um), mirrored 18:3 from the diode M7, which is
fed by the PMOS mirror M3 and M4 (2:1), whose diode is pulled by four bias_n
units in M5. The bias block's units deliver about 18% more than their
nominal 50 uA at tt, so at the operating point M5 carries 236 uA, M7 487 uA
and the tail 2.80 mA (nominally 200 uA, 400 uA and 2.4 mA). Each mirror leg
carries at least 200 uA, so the tail is up about a nanosecond after bias_n.

The tail is set by the lock, not by the swing. With the tail at 22 fingers
and the injector's sinks at 120 um, the lock at ff_1p26V_m40C settled too
slowly for the lock bench's holds, and the high side of the prediction
never counted as locked (``failures/ff_slow_lock.rst``). The tail now has
18 fingers and the sinks 147 um, so the injected current is larger against
the pair's and the locking range is 180 MHz a side at ff. The cost is 10
to 15% of tank swing at ff (0.94 V and 0.80 V differential at the two ends,
where the old sizes gave 1.11 V and 0.89 V). The output power at tt and at
the slow corners should follow the tank, because the limiters stay linear
there, but the old sizes were not rerun at those corners.

The tank sits high for the injector. The first cut fed the tank from a PMOS
source at the tap and lifted the pair's common source by a resistor, which
put the tank near 0.7 V. Its trough then fell to the injector's source, and
the driven device ran in triode for part of every cycle
(``failures/injector_triode.rst``). Near vdd the trough stays at 0.58 V or
more at every corner in the headroom deck, while the tank's peak stays
under 1.6 V, so no sg13_lv device sees more than 1.5 V from drain to
source. The same trough sets how far R1 can lower the tank: at ff_1p26V_m40C
the driven device keeps 60 mV over its vdss, and a 49 ohm feed took it out
of saturation (``failures/oscillator_feed_injector.rst``).

Tuning uses three sg13_hv_svaricap (w = 9.5 um, l = 0.8 um, Nx = 9), with
their gates on the tank and their wells on vtune. With the tank near vdd,
the gate-to-well voltage stays positive over most of the Vtune range, so
the varactors sit in accumulation at low Vtune and f0 rises mostly over the
upper half of the range, which is where the lock works. Under a 0.4 V peak
swing one device gives 338 fF at Vtune = 0.6 V and 277 fF at 1.15 V with
the tank at 1.034 V, against 325 fF and 271 fF for the earlier 9.0 um
device with the tank at 1.08 V (copies of ``benches/blocks/varactor_cv.sp``
with those sizes and levels, tt, run by hand). The three devices now move
184 fF a side over the upper half, against 162 fF before.

That rise is what the drawn oscillator needs. At vdd/2 the whole circuit
runs about 470 MHz below the oscillator alone at tt (free-running maps of
the schematics, run by hand), because the injector and the buffer load the
tank, while the oscillator alone must stay within 5.481 to 6.119 GHz at
vdd/2 (the ``oscillator_tuning`` row). The oscillator alone runs highest at
ss_1p14V_105C and lowest at ff_1p26V_m40C, about 280 MHz apart, mostly from
the varactor's oxide corner, so ff must climb furthest above vcentre while
ss_1p14V_105C holds the overall level down. Three changes give the rise: the
larger varactors, the lower tank from R1, which reaches deeper into the C-V
transition at the top of the pin range, and the narrower pair, which takes
fixed capacitance off the tank. The pair is not narrower still, because 20
um did not start and 30 um spoilt the lock fit at ss_1p14V_105C
(``failures/oscillator_pair_width.rst``). With these sizes the high end at
ff_1p26V_m40C sits 18 mV below the top of the pin range and the oscillator
alone runs 54 MHz below the tuning row's upper limit at ss_1p14V_105C, so
there is little room either way
(``failures/drawn_oscillator_high_side.rst``).

We also tried the varactor gates on cap_cmim couplings from the tank, biased
from tail_gate through 20 kohm of rppd, in a hand-run netlist. That puts the
C-V transition where we want it, and the oscillator alone moved by only
about 50 MHz over tt, ss_1p14V_105C and ff_1p26V_m40C. But the coupled gate
node holds about 7 pF behind its bias resistor, so after enable it would
settle with a time constant near 140 ns, and the tank's own DC step at
enable couples straight onto it. A resistor small enough for a 1 ns settle
would load the tank, so the varactors stay DC coupled.

The kit's symbol for the varactor netlists its pins in a different order
than its labels suggest, see ``failures/varactor_symbol.rst``, and its model
aborts transients above 52 C, see ``failures/varactor_hot_model.rst``.

Injector
--------

The reference drives an 80 um common-source NMOS (M1) on tank_p through
0.8 pF of cap_cmim; an identical device (M2) on tank_n is a dummy with its
gate at AC ground through a matched capacitor, so both tank sides carry the
same load. Each source sits on its own sink (M3 and M4, 147 um / 0.25 um)
with 2 pF of bypass, so the DC current does not move when the reference is
applied, and the lock centre stays where the free-running trim put it. The
sinks are 147/40 of the local diode M7 (40 um / 0.25 um), which six bias_p
units (M8) feed. That is 1.1 mA a sink and 300 uA in the diode nominally,
and 1.20 mA and 348 uA at the operating point at tt. At about 8 uA/um the
sinks' vdss is about 0.16 V at tt, and the 0.7 pF of sink gate charges
within about a nanosecond.

With 0.2 V on its gate, M1 swings most of its sink current, so the
injected current is set by the sink rather than by M1's width, and the
injection ratio by the sink current against the pair's tail.

The gates of M1 and M2 are biased through 1 kohm of rppd from a replica
M6 of 7.3 um, which carries about 100 uA at M1's current density and whose
source stands on 2.3 kohm, so the sinks' drains sit where the replica's
source does (0.33 V at tt). The replica is fed from vdd through R4, about
3.3 kohm of rppd, and stays on while enable is low. Its node carries about
1.8 pF behind R1 and R2, and fed from a mirror of bias_n it took 30 ns to
charge after every enable, which the locked phase followed
(``failures/injector_gate_bias_settling.rst``). Fed from vdd it stays
within 5 mV of its level through enable. The replica's current is
(vdd - gate_bias) / R4, so the drop across R3, which sets the sinks'
drains, is (vdd - gate_bias) R3 / R4 and does not follow the resistor
corner.

The currents below come from an operating point of the whole circuit at
tt, run by hand on the schematic netlists with Vtune at 0.6 V and the
reference off.

.. list-table:: Core devices, with their currents at the operating point at tt
   :header-rows: 1

   * - Block
     - Device
     - Size (um)
     - Current
     - Function
   * - oscillator
     - M1, M2
     - 40 / 0.13
     - 1.4 mA each
     - cross-coupled pair
   * - oscillator
     - M6, M7
     - 162 / 0.25, 27 / 0.25
     - 2.80 mA, 0.49 mA
     - tail and its diode
   * - oscillator
     - M3, M4, M5
     - 80 / 0.25, 40 / 0.25, 4 / 0.5
     - 0.49 mA, 0.24 mA, 0.24 mA
     - PMOS mirror and bias_n sink
   * - oscillator
     - R1, M8
     - 16 / 1.11 rppd, 400 / 0.25
     - 5.2 mA
     - tap feed and decoupling
   * - injector
     - M1, M2
     - 80 / 0.13
     - 1.20 mA each
     - driven device and dummy
   * - injector
     - M3, M4, M7, M8
     - 147 / 0.25, 40 / 0.25, 24 / 0.5
     - 1.20 mA, 0.35 mA
     - sinks, their diode and its bias_p source
   * - injector
     - M6, R3, R4
     - 7.3 / 0.13, 2.3 kohm, 3.3 kohm
     - 0.1 mA (not rerun)
     - gate-bias replica and its feed from vdd

Locking law
-----------

The lock follows the strong-injection law x = sqrt(1 - k^2) sin(theta) /
(1 + k cos(theta)), with k the injected current over the oscillator's. On an
earlier cut, with the oscillator and injector alone (stand-ins for the
rest, run by hand), the fit gave k = 0.23 and dfL = 141 MHz at tt and k = 0.46, dfL = 190 MHz at
ss_1p14V_m40C, and the tank moved 119 and 147 degrees between the Vtune ends
at -+0.75 dfL. The weak-injection limit would give only 2 asin(0.75) =
97 degrees, which is what the first oscillator showed.

Lock at the four corners
------------------------

The lock bench gives these figures on the schematic netlists of commit
940e67b, each from ``signoff sim signoff/phase_shifter.toml lock --corner
CORNER --samples 0 -j 1`` (the buffer and the polyphase filter as drawn,
the rest from schematics). Tank levels are differential peak values in V
for code 11.

=====================  =====  =============  =============  =============
Figure                 tt     ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C
=====================  =====  =============  =============  =============
vcentre, V             0.900  0.839          0.721          1.053
dfL, MHz               190.5  209.8          224.5          180.8
k                      0.335  0.468          0.544          0.329
fit, deg rms           1.95   3.72           3.45           0.46
Vtune ends, V          0.638  0.506          0.261          0.887
                       1.059  1.011          0.939          1.173
locked states          8      8              8              8
span, deg              130.1  139.7          140.9          130.0
overlap, deg           40.0   49.6           50.9           40.0
tank at the low end    0.815  0.750          0.661          0.944
tank at the high end   0.687  0.597          0.562          0.802
out_p, worst, dBm      -10.2  -11.7          -16.4          -6.9
supply, mW             37.5   29.6           29.0           47.7
=====================  =====  =============  =============  =============

Every state of the prediction staircase locks at every corner, so at tt
and ff the ends sit at -+0.75 dfL, and at the slow corners they are held at
the staircase's outermost state of 150 MHz. The high end at ff leaves
37 mV to the top of the pin range.

The headroom deck (``signoff sim signoff/phase_shifter.toml headroom
--corner CORNER --samples 0 -j 1``, same netlists) gives the least margin
over the model's vdss of the injector's and oscillator's devices, in mV:

=================================  =====  =============  =============  =============
Margin                             tt     ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C
=================================  =====  =============  =============  =============
injector mirrors, operating point  100    73             68             129
injector sinks, over the cycle     95     117            63             121
driven M1, over the cycle          184    134            105            124
oscillator tail and mirrors        220    149            155            286
=================================  =====  =============  =============  =============

At ss_1p14V_m40C the least injector figure is M5, which had 49 mV at 8 um
and has 73 mV at 16 um. Over the cycle the tank runs from 0.60 V to 1.45 V
at the slow corners and from 0.63 V to 1.63 V at ff.

The startup bench at ss_1p14V_105C (``signoff sim ... startup --corner
ss_1p14V_105C``, same netlists) starts all four codes with a small-signal
margin of 1.44, against 1.64 with the 22-finger tail. The tank reaches
0.96 V peak to peak 30 ns after the kT/C seed, against 1.28 V before. At
a 50 ps step no code starts. With the 22-finger tail, code 11 did not
start at 50 ps either (the same bench on the old netlists, run outside
sign-off; the other codes were not run).

Together the two blocks draw 6.5 mA at the operating point at tt, the
oscillator 3.5 mA and the injector 3.0 mA, against 3.5 and 2.2 mA in the
budget. We tried the budget: a 16-finger tail (2.5 mA), sinks of 128 um
from a 27 um diode on four bias_p units (1.1 mA), and a replica of
7.6 um. It locked all eight states at ff_1p26V_m40C (span 133.1 deg,
k 0.345, 46.3 mW against 47.7 mW) and at ss_1p14V_105C (span 144.3 deg,
k 0.44, 28.1 mW against 29.0 mW), but the fit at ss_1p14V_105C reached
4.8 deg rms, just under the 5 deg at which the bench stops, the high end
at ff came to within 27 mV of the pin range, and out_p fell by another
0.5 dB at ss_1p14V_105C. It saves about 1 mW, which does not bring the
supply under 36 mW, so the circuit keeps the 18-finger tail (same bench and
command, schematic, sizes not committed).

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
