Lock bench runs out of Vtune at the low end
===========================================

With the tank moved up near vdd and three varactors of Nx = 8 (w = 9.74 um),
the lock bench gave vcentre = 0.26 V at ss_1p14V_105C and 0.47 V at
ss_1p14V_m40C, and stopped in its prediction at both: "only 3 states of the
prediction staircase drift under 4 deg" at the hot corner, and "k is not
determined" at the cold one (``signoff sim ... lock --samples 0``,
schematic).

Cause: with the tank at about 1.03 V, the varactors' gate-to-well voltage
stays positive at low Vtune, so they sit in accumulation and the tuning is
flat there. The trim's map at ss_1p14V_105C ran from 5760 MHz at 0.05 V to
5820 MHz at 0.35 V, so the low side of the prediction staircase had only
its first state (40 MHz) inside the map, and at ss_1p14V_m40C the lowest
frequency was 5723 MHz, short of the 80 MHz state. At tt_1p20V_27C the same
circuit locked all eight states but held the high end at the 40 MHz state,
for a span of 77.4 deg; an earlier run with a 1.4 pF MIM on the tap and
slightly different mirror sizes had reached 128.5 deg there, and the
difference was not traced further.

Fix: more varactor capacitance, so that 5.8 GHz falls on the steeper upper
part of the C-V curve. Nx = 9 at w = 9.74 um moved vcentre to 0.87 V
(ss_1p14V_105C), 0.95 V (ss_1p14V_m40C) and 1.01 V (tt_1p20V_27C), and all
three corners then locked with spans of 114.6 to 119.5 deg. Nx = 9 at
w = 9.0 um sits between the two, to leave room at the top for
ff_1p26V_m40C and for the drawn oscillator, whose f0 runs lower.
