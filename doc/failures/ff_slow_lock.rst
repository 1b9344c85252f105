High side of the prediction does not lock at ff_1p26V_m40C
===========================================================

With the pair's tail at 2.9 mA and the injector's sinks at 0.9 mA, the lock
bench at ff_1p26V_m40C locked only 7 of 8 states (``signoff sim
signoff/phase_shifter.toml lock --corner ff_1p26V_m40C --samples 0`` on
commit 0a370f7, schematic). The fit gave dfL = 126 MHz and k = 0.33, but
on the high side of the prediction staircase the +40 MHz state drifted
1.27 deg and the +80 MHz state 3.07 deg over their last 5 ns, so no high
state counted as locked. The low side locked to -80 MHz. The high end at
+0.75 dfL then pulled in from the low end within its 26 ns hold but still
drifted 1.33 deg, so code 11 at the high end was not locked either.

Cause: the lock settles too slowly for the holds, not a lost lock. We
tracked the phase of the tank against the reference nanosecond by
nanosecond in the prediction's record. Both sides close on their final
phase as a plain exponential with no ringing, with a time constant near
2 ns around the centre and 3.5 to 4 ns at 60 deg from it. That is about
1.5 times the 1 / (2 pi dfL cos theta) of the locking law, because the
tank amplitude settles with the phase. The +40 MHz state is the first on
the high side and has to pull in from the beating -150 MHz state, so it
uses up about 3 ns of its 14 ns hold before the exponential starts. The
+80 MHz state starts 35 deg away from its final phase. Neither gets within
1 deg in 5 ns by the end of its hold. The tank's common mode, the tap and
the injector's gate bias stayed flat over these states. The injector's
source node rose by 18 mV while the state pulled in, but it follows the
lock rather than driving it.

We did not look for the cause at the top of the C-V curve. The free-running
map at ff still gets steeper towards the top of the range (0.8 GHz/V at
vcentre, 1.1 GHz/V between 1.04 V and 1.21 V), and the tank swing grows
with Vtune there.

Fix: a wider locking range, so that every state of the staircase sits at a
smaller fraction of dfL and settles faster. The tail went from 22 to 18
fingers (2.9 to 2.4 mA nominal) and the sinks from 120 um to 147 um (0.9 to
1.1 mA nominal), so the injected current grew relative to the pair's, while
the two blocks together draw about the same. We tried each change alone
first, running the same bench at ff on edited copies of the netlists,
outside sign-off:

=========================  ========  =====  =================  ==============
Change                     dfL MHz   k      Prediction locked  Span (deg)
=========================  ========  =====  =================  ==============
none                       126       0.33   -80 to -40 MHz     none, 7 of 8
tail at 18 fingers         131       0.21   -115 to +115 MHz   117.8
sinks at 147 um            156       0.36   -115 to +80 MHz    105.6
both                       179       0.32   -150 to +150 MHz   129.3
=========================  ========  =====  =================  ==============

The lower tail alone left the fitted k at 0.21, just over the 0.2 that the
span needs at every corner, and the sinks alone still held the high end at
+80 MHz. With both, every state of the staircase locked with at most
0.3 deg of drift and the law fitted to 0.4 deg rms. On commit 940e67b,
``signoff sim ... lock --corner ff_1p26V_m40C`` gives dfL = 180.8 MHz,
k = 0.329, 8 of 8 states and a span of 130.0 deg. The figures at all four
corners are in ``doc/design.rst``.
