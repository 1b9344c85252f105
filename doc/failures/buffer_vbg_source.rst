Buffer's vbg source short of headroom
=====================================

The buffer's local mirror feeds the tail diode M7 through Rtntb, so the
source M10 has its drain on vbg, about 0.93 V to 0.97 V above vss at the
slow corners. With M8 and M10 at L = 0.25 um the headroom deck gave M10
22.8 mV against the 50 mV margin at ss_1p14V_m40C (``signoff sim
signoff/phase_shifter.toml headroom``, extracted buffer).

Cause: at 1.14 V, vdd less vbg leaves M10 about 0.2 V, and at L = 0.25 um
its vdss was 0.13 V at ss_1p14V_m40C and 0.18 V at ss_1p14V_105C.

A first fix with L = 0.13 um gave M10 110 mV at ss_1p14V_m40C (op of the
buffer on the bias block, schematic). But the short pair mirrors badly
across the 0.3 V difference between the drain of the diode M8 and that of
M10, so the tail current fell by 16 % at that corner, and the buffer's swing
into the filter fell from 0.138 V to 0.125 V (``signoff run
signoff/buffer.toml``, extracted).

Fix: M8 and M10 at L = 0.18 um, M10 112 um in 28 fingers (2.8:1 to M8).
The headroom deck (extracted buffer) gives M10 57.3 mV at ss_1p14V_m40C,
87.9 mV at tt_1p20V_27C and 127.5 mV at ff_1p26V_m40C, read through a twin
of the wrong size (``buffer_headroom_twin.rst``). The tail current is
unchanged at tt, ss_1p14V_105C and ff_1p26V_m40C and 4 % lower at
ss_1p14V_m40C (op of the buffer on the bias block, schematic), where the
swing is 0.135 V (``signoff run signoff/buffer.toml``, extracted, DRC and
LVS clean).

At ss_1p14V_105C M10 kept 34.3 mV (38.9 mV with the right twin) and the
tail M5 42.9 mV. Both sit on vbg, one above it and one below (the tail node
is vbg less the pair's Vgs), so moving vbg only trades one for the other.
That was fixed with a wider pair (``buffer_hot_headroom.rst``).
