Drawn oscillator runs out of tuning on the high side
====================================================

With the drawn oscillator in the whole circuit (its layout and extracted
netlist named in ``signoff/phase_shifter.toml``, its estimated wire loads
taken out), the lock bench stopped at tt_1p20V_27C and at ss_1p14V_m40C
with "k is not determined: the phases need a point beyond 45 degrees of
the centre on each side" (``signoff sim signoff/phase_shifter.toml lock
--corner CORNER --samples 0 -j 1`` on commit 402503b, extracted oscillator).

Cause: the drawn tank ran about 100 MHz lower than the schematic's, so
vcentre moved from 0.900 V to 1.048 V at tt and from 0.839 V to 0.983 V at
ss_1p14V_m40C. At tt the f0 map ended at 5901 MHz at 1.15 V, so the
prediction's +115 and +150 MHz states lay above it, and the +80 MHz state
sat 39 deg from the centre. Varactors of w = 8.75 um locked all eight
states at tt (span 143.1 deg) but not at ff_1p26V_m40C, where vcentre stayed
at 1.130 V (same command, sizes not committed).

Smaller varactors alone cannot fix this. At vdd/2 the whole circuit runs
about 470 MHz below the oscillator alone at tt (free-running maps of the
schematics, run by hand), because the injector and the buffer load the
tank, and the oscillator alone must stay inside 5.481 to
6.119 GHz at vdd/2 (``oscillator_tuning``). The oscillator alone runs
highest at ss_1p14V_105C and lowest at ff_1p26V_m40C, about 280 MHz apart,
so raising f0 until ff reaches the high end pushes ss_1p14V_105C out of
that window. What has to grow is the rise of f0 over the upper half of
Vtune, and with the tank at 1.08 V the varactors are still in accumulation
there (gate to well +0.48 V at vdd/2, -0.07 V at the top of the pin
range).

Fix (commit ed06748): the feed R1 goes from 22 to about 34 ohm, which
lowers the tank to about 1.03 V at tt and takes the top of the pin range
deeper into the C-V transition, the varactors grow from 9.0 to 9.5 um, and
the pair narrows from 40 to 35.2 um, which takes fixed capacitance off
the tank. The extracted netlist now merges each device's fingers, as the
buffer's and the filter's do (``../layout.rst``). All four corners then lock
8 of 8, with the figures in the layout document's section on the drawn
blocks in the whole circuit. R1 and the pair could not go further
(``oscillator_feed_injector.rst``, ``oscillator_pair_width.rst``).
