Selector tail trim pushed the bleeds into triode
================================================

To meet the supply power row the selector tails were cut from 6.6 mA to
5.5 mA each, with the bleed mirror left as it was. The bleeds then carried
5.2 mA of each load's 5.5 mA, the loads only 0.3 mA, and the drains rose so
close to vdd that the bleed devices sat 64 mV into triode at tt
(benches/blocks/chain.sp, schematic).

Cause: the bleed ratio was set for the old tail current.

Fix: the bleed diode grows from 1.85 um to 2.4 um, so the bleeds carry
4 mA and each load 1.5 mA, as before the trim. The same bench gives a bleed
margin of 0.083 V at tt and 0.112 V at ss_1p14V_m40C, and the worst code
rises from -15.27 dBm to -14.63 dBm at tt.
