A PMOS first stage on the switches loses more than it gains
===========================================================

The first limiter stage loads the filter through its 0.3 pF coupling and its
1 kohm gate bias, and that costs about 20% of the filter output at tt. Since
the polarity switches sit at vss, a PMOS pair could take its gates straight
from the switches, with no coupling capacitor and no gate bias, and its
loads to vss. In a scratch chain at tt the filter output rose from 0.067 to
0.075 V and the switch output from 0.059 to 0.073 V, but the PMOS stage had
a gain of only 0.46 to 0.78 (12 to 24 um on 0.6 to 1 mA), and the chain gave
-15.5 to -18.6 dBm against -11.9 dBm with the NMOS first stage.

Cause: with its gates at vss the PMOS pair stays in saturation only while
its drains sit below about 0.2 V, so its load resistor must carry the whole
current across 0.2 V (300 to 400 ohm). With the PMOS gm at these currents
the stage cannot reach a gain of one.

Fix: not adopted. The first stage stays an AC-coupled NMOS pair.
