Buffer's tail and vbg source short of headroom when hot
=======================================================

At ss_1p14V_105C the headroom deck (``signoff sim
signoff/phase_shifter.toml headroom --corner ss_1p14V_105C --samples 0 -j
1``, extracted buffer, commit fea1c21) gave the tail M5 42.9 mV and the vbg
source M10 34.3 mV over their vdss, against the 50 mV row. The M10 figure
came from a twin of the wrong size (``buffer_headroom_twin.rst``), and M10
itself had 38.9 mV.

Cause: M10 gets vdd less vbg, and M5 gets the tail node, which is vbg less
the pair's Vgs. Their two margins therefore add up to vdd less the pair's
Vgs less both vdss, whatever vbg is. At ss_1p14V_105C the 40 um pair needed
a Vgs of 0.713 V, and M5 and M10 had vdss of 169 mV and 176 mV, which left
82 mV for the two margins together.

Fix: the pair is doubled to 80 um, drawn as eight 10 um fingers, which
lowers its Vgs to 0.620 V at the hot corner. That moves the tail up, so
vbg can come down by about 58 mV: Rtntb goes from 1.6 to 1.4 kohm and M10
from 112 um to 104 um (2.6:1 to M8). The lower feed also holds the tail at
3.69 mA at tt (3.68 mA before). The wider
pair's gate needs more coupling, so C1 and C2 grow to 0.39 pF (16 um), and
C3 and C4 shrink to 17 fF so that the tank load stays near 107 fF at tt.
R1 and R2 drop to 1.8 kohm to keep the gate-bias RC under 1 ns. The Vgs,
vbg, current and tank-load figures are from scratch runs (an operating
point of the whole circuit and a copy of ``buffer_alone.sp`` that reads the
drive current, schematic buffer).

The headroom deck on the new buffer (extracted, commit db547d2), in mV:

==============  =====  =====
Corner          M5     M10
==============  =====  =====
tt_1p20V_27C    110.5  151.4
ss_1p14V_m40C   104.7  113.5
ss_1p14V_105C   78.1   96.8
ff_1p26V_m40C   146.2  193.6
==============  =====  =====

On commit fea1c21 M5 had 73.7 mV at ss_1p14V_m40C and 42.9 mV at
ss_1p14V_105C.

On the lock bench at tt (``signoff sim signoff/phase_shifter.toml lock
--corner tt_1p20V_27C --samples 0 -j 1``, drawn buffer, commit db547d2) all
eight states lock, the least out_p is -10.76 dBm (-10.89 dBm on commit
fea1c21) and the circuit draws 35.78 mW (35.72 mW). The same bench at
ss_1p14V_105C and ff_1p26V_m40C also locks all eight states, with the
least out_p at -16.72 dBm and -8.36 dBm (-17.2 dBm and -8.4 dBm in run B of
``signoff/pending``).
