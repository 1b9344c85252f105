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
