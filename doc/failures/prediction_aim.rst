Prediction points aimed outside the locking range
=================================================

The lock bench predicts dfL and k from locked phases out to about 60 deg on
both sides. Its first version aimed those points from the phase slope at the
centre, taking k = 0.37 as the plan does. In the run by hand at
tt_1p20V_27C the slope gave an estimate of 174 MHz, so the points at 0.55
and 0.8 of it (96 and 139 MHz) fell outside the real range of about
110 MHz, and the fit refused a record with no point beyond 45 deg.

Cause: the slope only fixes dfL sqrt((1 - k) / (1 + k)), and the circuit's k
is far lower than the plan's.

Fix: the points are aimed at 0.5, 0.75 and 0.95 of 1 / slope, the least dfL
that the slope allows (k = 0), and each side walks out from the centre so
that a state near the edge pulls in from a locked neighbour.
