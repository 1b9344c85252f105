Injection too weak for the locking range
========================================

The first injector had 20 um devices on 1 mA sinks, against a 4.8 mA top
source in the oscillator. With stand-ins for the bias, control and chain
blocks, the lock bench run by hand at tt_1p20V_27C fitted dfL = 117.5 MHz,
so the locking range was about 235 MHz against the specification's 200 MHz,
with nothing left for the fast corner, where the injection ratio is weakest.

Cause: the injector's gm at 1 mA and 0.2 V on its gate was lower than the
budget assumed, because the sink holds its source near 0.15 V and the drain
swings down with the tank trough.

Fix: 40 um injector devices (wider for gm/Id) on 1.5 mA sinks, and a 5.6 mA
top source so the pair keeps its current. The same stand-in run then fitted
dfL = 150 MHz (schematic, stand-ins for bias and control).

A second stand-in run with 2 mA sinks and 60 um devices reached
dfL = 199 MHz but cost 3.6 mA more supply current, which the output stage
needs more. In all three runs the span at the Vtune ends stayed near 103 deg
and the fitted k at the bottom of its range (0.05): the circuit follows the
weak-injection shape of the locking law, so a stronger injection widens the
range but not the span.
