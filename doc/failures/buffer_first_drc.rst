Buffer's first DRC run
======================

The first buffer layout matched the schematic but failed the kit's DRC deck
on three rules, all in the wiring around the generators' own shapes.

- M2.b at M6. With ``conn_gates 1`` Magic's generator draws the gate bar of a
  1 um by 0.5 um finger pair 0.1 um from the drain and source strips, as it
  does for the oscillator's single 4 um finger. Fix: M6 is drawn without
  ``conn_gates``, its two lower gate contacts are joined in metal 1 below the
  device, bias_n leaves the right one in metal 2, and the other three contacts
  get metal 2 stubs for the minimum area.
- M1.e along the tail row. A metal 1 vss rail drawn into the guard rings of
  M5 and M7 made one wide line 0.2 um from the lower gate bars inside them.
  Fix: the rail keeps 0.38 um off the rings and meets them by short stubs.
- M1.b at the straps onto the rings. The PMOS rings' vdd pads and M6's vss
  strap ended 0.1 um inside the ring and left a 0.165 um notch to the gate
  bar beside it, and the straps from the pair's tap ring stopped 0.02 um
  short of its contact metal. Fix: the pads and straps on generator rings end
  0.04 um inside the ring's metal, and the pair's straps reach 0.3 um into
  its tap ring.
