Polyphase lanes open at their via stacks
========================================

The first polyphase layout had 24 nets where the schematic has 13. Its via
stacks (metal 3 to metal 5, and metal 6 down to metal 3) stepped outward
from each lane, and for the left lanes the step is negative. The script
drew each pad from the via minus 0.4 um to the next via plus 0.4 um, which
for a negative step is a sliver, so every left-hand stack stopped at metal 3
and the left lanes' middle and output nodes and capacitor top plates were
left open. The same run found 0.2 um notches between a metal 5 pad and its
via (M5.b) and TopVia1 with too little TopMetal1 around it (TV1.d).

Fix: the pads are drawn from the via back against the step to the next via
along it, the metal 5 pad under a TopVia1 reaches the metal 4 via, and every
TopVia1 sits in a 2.6 um TopMetal1 pad. A later run found the crossing taps
open in the same way at the channel's edge, which now has its own metal 3
piece. LVS then matched.
