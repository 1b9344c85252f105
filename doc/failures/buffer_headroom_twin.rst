Headroom deck read M10 through a twin of the wrong size
=======================================================

The headroom deck cannot reach the buffer's own devices, because sign-off
renumbers them, so it reads each mirror output through a twin of the same
size whose terminals copy the device's. When M8 and M10 went from
L = 0.25 um to 0.18 um (``buffer_vbg_source.rst``), the M10 twin in
``benches/headroom.sp`` kept the old 108 / 0.25 um. Every M10 figure since
then, in that note and in run B, is the margin of a device that is not in
the buffer.

Cause: the twin lines are written by hand beside the schematic, and nothing
compares them with it. LVS and the block benches cannot see the mistake.

Fix: the twin is 104 / 0.18 um in 26 fingers, as M10 now is
(``buffer_hot_headroom.rst``). On the buffer of commit fea1c21 (extracted),
the operating point of the headroom deck gives M10 57.3 mV at ss_1p14V_m40C
and 34.3 mV at ss_1p14V_105C with the old twin, and 65.1 mV and 38.9 mV
with a twin of M10's real 112 / 0.18 um (scratch copies of the same runs).
The misread was therefore 4.6 to 7.8 mV on the pessimistic side, and the
hot corner missed the row either way.

Any change of a size in a block whose mirror outputs the headroom deck
reads must change its twin line in the same commit.
