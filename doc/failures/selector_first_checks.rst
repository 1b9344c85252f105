Selector's first DRC and LVS runs
=================================

The first builds of ``layout/selector.tcl`` failed the kit's DRC deck and then
LVS, each on faults of the wiring around the generators' shapes. All were
found by ``signoff run signoff/selector.toml --only drc`` and ``--only lvs``
on the work tree.

- Rppd heads against the bleeds (NW.c1, Gat.a4 and 20 more rules). The load
  resistors of the first stage were placed 1.4 um outside the drain riser,
  which put them inside the n-well of the bleed beside them. Fix: each load
  sits at least 1.2 um outside the bleed's well.
- M2.d at the hold resistors. The heads of a 0.5 um wide rppd carry only
  0.13 um2 of metal 2. Fix: every resistor head gets a 0.6 um square metal 2
  pad under its via.
- M3.b at the gate stubs. The metal 3 that Magic grows around a gate bar's
  via2 is 0.85 um wide, so a 0.6 um stub that ended on it left a notch, and
  in the driver's 3 um fingers the drain bars sat 0.07 um from the gate
  stubs. Fix: the stubs are 0.86 um wide, and the drain bars' height follows
  the finger width (``drain_y`` in the script).
- LVS, the pair gates of the driver and the output pair on vss. The pair's
  tap ring reached vss through a via stack on the vss spine, which in the
  rows of ten units landed on the gate stub of a B unit. Fix: the tap ring
  meets the tail's guard ring by metal 1 straps at both ends of the row, as
  in the buffer.
- LVS, vdd in two pieces. The vdd bar of the shared bleeds and loads had no
  via onto the vdd spine. Fix: one via3 where the bar crosses the spine.
