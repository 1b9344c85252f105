Buffer pair drawn with other fingers than its schematic
=======================================================

When the pair went from 40 um to 80 um, the schematic first gave M1 and M2
16 fingers of 5 um, while the layout doubled the finger width and drew
eight fingers of 10 um. ``signoff run signoff/buffer.toml`` still passed
LVS, because the comparison checks W and L but not the finger count. The
headroom deck on the extracted buffer then gave M5 89.8 mV at
ss_1p14V_105C, where an operating point of the same circuit with the
schematic buffer had given 75.3 mV (both on a working tree just before
commit ac11fea, the second a scratch run).

Cause: the kit's model takes the finger width from W / ng, and at 10 um
per finger the pair's threshold is lower than at 5 um, so its Vgs is lower
and the tail sits higher. The sizes had been chosen on the schematic, so
Rtntb and M10 were set for the wrong Vgs.

Fix: the schematic gives M1 and M2 ng = 8, the drawn count, and Rtntb
(1.4 kohm instead of 1.5 kohm) and C3 and C4 (17 fF instead of 19 fF) were
chosen again with it. When a device's finger width changes in a layout
script, the schematic's ng must change in the same commit.
