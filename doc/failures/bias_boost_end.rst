Bias lines miss 3 ns at the end of the boost
============================================

The bias block used to charge its lines through a boost. For the first
nanoseconds after enable a copy of each static leg, 20 times wider and
built on its own node, was joined to its line by a transmission gate, and
two rppd and MIM timers ended the boost 10 ns and 16 to 20 ns after
enable. Rerun on the schematic before this change, ``bias_settle.sp``
(``benches/blocks/run.tcl``, the deck's earlier lumped loads) gave:

==============  =========  =============  =============  =============
Figure          tt_1p20V   ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C
==============  =========  =============  =============  =============
settle_ns       1.59       15.13          1.68           29.31
late_err_pct    4.86       6.07           4.74           6.82
==============  =========  =============  =============  =============

Cause: the lines came up within 2 ns, but the end of the boost left a step
on them. The channel charge of the gates and the imbalance of the 20x copy
moved the load currents by 6 to 7 % at the cold corners, which crosses the
5 % band well after the budget. The cancelling MIMs (Ccn, Ccp) were sized
for one corner, so they could not hold every corner.

A first static version without the boost fed a 400 uA leg into each line
and took the PMOS source's gate straight from the reference's helper line.
It settled in 3.05 ns at tt and 2.43 ns at ss_1p14V_m40C (prototype
netlist, ``bias_settle.sp`` with the blocks' own devices as loads). The drain
of that source falls by about 0.5 V when its switch closes, and its
gate-drain capacitance pulled the helper line down by 65 mV. The helper's
follower runs at a few microamperes, so the line came back with a time
constant near 1 ns.

Fix: no boost. Each line has a static 400 uA leg into an eight-unit diode,
and the gates of both legs (nq and pp) are diodes of 100 uA that stay
biased while enable is low. A kick from the switching drain now recovers
through a diode's own gm in about 0.2 ns. The lines settle within 1.15 ns
at all four corners (``doc/bias_control.rst``).
