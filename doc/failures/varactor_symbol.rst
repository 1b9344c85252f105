Varactor symbol pins out of the model's order
=============================================

The kit's xschem symbol for sg13_hv_svaricap labels its pins G2 (left), bn
(top), G1 (right) and NW (bottom), but its netlist line lists them in that
drawing order against a model whose ports are G1 W G2 bn. Wired by the
labels, the oscillator's wells would have gone to vss and the substrate
terminal to vtune. A test schematic netlisted by xschem showed the order.

Fix: the oscillator wires the varactors by the netlist order (left G1 on
tank_p, top W on vtune, right G2 on tank_n, bottom bn on vss), with a note
beside them in the schematic.
