Injector pushed out of saturation by the tank trough
====================================================

With the pair's sources on vss, the tank sat at the pair's Vgs, 0.56 V at
tt, and swung 0.45 V a side, so its trough reached 0.09 V while the
injector's source sat at 0.13 V on its sink. For part of every cycle the
injector conducted backwards. A block run of oscillator and injector at tt
(reference on, locked) showed a fundamental drain current of only 0.32 mA,
in phase with the tank voltage rather than with the reference: the injector
acted mostly as a load on the tank. The lock then followed the
weak-injection limit of the locking law (fitted k at the floor of 0.05), and
the output spanned 95 deg between the Vtune ends at -+0.75 dfL, against the
specification's 100 deg (whole circuit at tt, signoff sim lock).

Fix: a small rppd under the pair's common source lifts the tank by the
pair's current times its value. The common source is a virtual ground for
the differential signal, so the pair keeps its gm. At 80 ohm the tank sat
at 0.83 V and the injector delivered 1.34 mA of fundamental in phase with
the reference (same block run). The resistor also moves the varactors'
C-V curve up the Vtune range, so its value and the varactor size were
chosen together; see ``doc/design.rst`` for the result.

Tried and dropped: AC-coupled varactor gates (6 pF cap_cmim, gates biased
through 20 kohm) put the C-V curve back in the middle of the Vtune range,
but the gate bias settles with a time constant near 140 ns. Every Vtune step
and every enable then moved f0 for hundreds of nanoseconds, so locked states
drifted by more than 1 deg in 5 ns and the settling row could never be met.

The resistor was not enough. The design review of the first cut found the
sinks (30 um / 0.5 um at 1.5 mA, 30 units of bias_n) at a vds of 0.17 V
against a vdss of 0.35 V at tt, so they acted as resistors, and the driven
device at 45 mV across it at the tank trough at tt and 16 mV at
ff_1p26V_m40C, where the fitted k fell to 0.13 to 0.25 and the span to
64.6 deg.

Second fix: the pair now stands on an NMOS tail and the tap is fed from vdd
through 22 ohm, so the tank sits near vdd and its trough stays well above
the injector's source. The sinks are 120 um / 0.25 um at 0.9 mA, a density
at which vdss is about 0.12 V, on a local diode instead of bias_n units,
and the replica that biases the injector's gates puts their drains near
0.23 V. ``benches/headroom.sp`` checks both: the sinks' margin over vdss at
the operating point and over the cycle, and the driven device's least
vds - vdss over the cycle. The figures are in ``doc/design.rst``.
