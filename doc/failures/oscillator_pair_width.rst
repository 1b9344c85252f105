Narrow oscillator pairs: no start at 20 um, a poor fit at 30 um
===============================================================

A narrower pair takes fixed capacitance off the tank, which raises f0 at
every Vtune and gives the injector more headroom at ff_1p26V_m40C, so we
tried 20 um and 30 um against the 40 um of the schematic before.

At 20 um (two units of two 5 um fingers, a tail of 30 fingers, 9.74 um varactors, R1 of
2.1 um) the startup bench at ss_1p14V_105C gave a small-signal margin of
1.06 and none of the four codes started within its 30 ns (``signoff sim
signoff/phase_shifter.toml startup --corner ss_1p14V_105C --samples 0 -j
1``, extracted oscillator, sizes not committed).

At 30 um (eight fingers of 3.75 um, commit 86c4679) the margin was 1.25
and all four codes started, and the lock bench locked 8 of 8 at tt,
ss_1p14V_m40C and ff_1p26V_m40C. At ss_1p14V_105C it stopped on a fit of
5.3 deg rms (``signoff sim signoff/phase_shifter.toml lock --corner
ss_1p14V_105C --samples 0 -j 1``). The high side of the prediction moved
only 14, 12 and 11 deg between its states against 21, 20 and 25 deg on
the low side, so the locking range grew with Vtune. A feed of 1.6 um
instead of 1.8 um gave the same 5.3 deg, so the tank level was not the
cause. We did not separate the pair's share from the varactors' loss at
the hot corner.

Fix: 35.2 um (eight fingers of 4.4 um). The margin at ss_1p14V_105C is
1.33 and the fit there 4.73 deg rms, close to the bench's 5 deg (commit
ed06748).
