Locking law fitted near the edge misplaces the Vtune ends
=========================================================

The prediction fits the strong-injection law to locked phases out to 0.95
of the least dfL that the centre slope allows. At tt the range bench then
found the low edge near 5609 MHz, where the fit had put it at 5671 MHz, so
the fit's dfL was about 30% short. A second version aimed the outer points
at up to 1.5 times the least dfL. With stand-ins for the chain, run by hand,
it fitted dfL = 161 MHz at tt (k = 0.50, rms 4.6 deg) but 261 MHz at
ss_1p14V_m40C (k = 0.74), where the ends at -+0.75 of that fell outside the
real range and only 4 of 8 states locked.

Cause: near the edge the tank amplitude falls and the oscillator no longer
follows the law, which assumes a constant oscillator current.

Fix: the prediction keeps its points inside 0.95 of the least dfL, where the
law holds, so the ends err on the side of lock margin. The range bench
treats the law's edges only as a start and bisects each one with up to 14
runs of 30 ns.
