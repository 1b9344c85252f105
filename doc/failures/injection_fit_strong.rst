Injection too strong for the prediction staircase
=================================================

With the new injector on sinks of 1.2 mA each against the 3 mA tail, the
lock bench at tt_1p20V_27C fitted k = 0.50 and dfL = 196 MHz (span
133.5 deg, 34.6 mW), and at ff_1p26V_m40C k = 0.38 and dfL = 169 MHz (span
137.1 deg). At ss_1p14V_m40C the bench stopped in its prediction with "k is
not determined: the phases need a point beyond 45 degrees of the centre on
each side" (``signoff sim ... lock --samples 0``, schematic).

Cause: the prediction staircase reaches 150 MHz on each side. At the cold
slow corner the locking range was so wide that no state on one side got
past 45 degrees, so the fit could not separate dfL from k. The injection
ratio had more margin than the span needs, at a cost of supply current.

Fix: the sinks went to 0.9 mA each (M3 and M4 at three times the sink
diode). The same runs then gave k = 0.31 / 0.53 / 0.33 and spans of
128.5 / 131.2 / 116.6 deg at tt / ss_1p14V_m40C / ff_1p26V_m40C, with
33.9 mW at tt. That run still had a 1.4 pF MIM on the tap, see
``tap_decoupling.rst``.
