Slow Vtune filter held the locked phase back
============================================

The first oscillator had a 1 kohm rppd and a 1 pF cap_cmim between the vtune
pin and the varactor wells, to keep the tank's second harmonic off the pin.
In the lock bench's staircases the locked states still drifted 1.5 to 2 deg
over their last 5 ns after 20 ns steps, so the lock judgement (less than
1 deg in 5 ns) refused states that were in fact locked, and the fit of the
locking law failed for want of points beyond 45 deg.

Cause: the wells of three wide svaricaps add about 1 pF to the filter, so
Vtune settled with a time constant near 5 ns, and the phase moves about
0.5 deg for each mV of Vtune near the centre. A block run with a Vtune step
(oscillator and injector, tt) showed the well node still 3 mV from its final
value 10 ns after the step.

Fix: the filter is gone and the wells sit on the vtune pin. The wells carry
only common-mode ripple, which the differential tank does not see.
