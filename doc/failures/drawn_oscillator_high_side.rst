Drawn oscillator runs out of tuning on the high side
====================================================

With the drawn oscillator in the whole circuit (its layout and extracted
netlist named in ``signoff/phase_shifter.toml``, its estimated wire loads
taken out of ``spice/phase_shifter.spice``), the lock bench stopped at
tt_1p20V_27C and at ss_1p14V_m40C with "k is not determined: the phases
need a point beyond 45 degrees of the centre on each side" (``signoff sim
signoff/phase_shifter.toml lock --corner CORNER --samples 0 -j 1`` on
commit 402503b, extracted oscillator).

Cause: the drawn tank runs about 100 MHz lower than the schematic's, so
vcentre moved from 0.900 V to 1.048 V at tt and from 0.839 V to 0.983 V at
ss_1p14V_m40C. At tt the f0 map ends at 5901 MHz at 1.15 V, so the
prediction's +115 and +150 MHz states lie above it, and the +80 MHz state
sits 39 deg from the centre. The wider locking range of the new tail and
sinks does not help here, because the staircase is placed in MHz.

Tried: varactors of w = 8.75 um in schematic and layout, with the drawn
oscillator in the whole circuit (same command, sizes not committed). At
tt_1p20V_27C vcentre fell to 0.990 V and every state locked: dfL 195 MHz,
k 0.44, ends at 0.772 V and 1.145 V, 8 of 8, a span of 143.1 deg and an
overlap of 53.0 deg. At ff_1p26V_m40C vcentre was still 1.130 V, the
+115 and +150 MHz states again lay above the map, and the bench stopped
with the same message. The ss corners were not run.

Not fixed yet. At ff the tank needs still less capacitance, but the
schematic's f0 already sits above the ``oscillator_tuning`` window of the
oscillator alone at tt (6.14 GHz against 6.119 GHz), and the low Vtune end
at ss_1p14V_105C (0.261 V from the schematic now) moves down with it. The
oscillator alone sees neither the injector nor the buffer, so that row and
the whole circuit pull the varactor size in opposite directions. The
configuration keeps the oscillator's schematic until this is resolved.
