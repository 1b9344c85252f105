Magic's varactor generator fails the kit's DRC deck
====================================================

The first oscillator layout drew its three sg13_hv_svaricap devices with
Magic's own generator (``magic::gencell sg13g2::SVaricap``). The kit's
KLayout deck found every other device clean but flagged each varactor with
thirteen rules, among them Cnt.j (3024 contacts on gate poly over active),
Cnt.e, NW.c1, NW.e1, NW.f1, pSD.c, pSD.e, pSD.j, pSD.j1, Gat.f and NBL.f.
Magic's drawing of the device differs from the kit's PCell in its implants,
well and buried layer, so the deck does not see it as a varactor.

Magic does not extract the kit's PCell either. Read from GDS, it turns each
varactor into four small PMOS devices (w = 0.2 um, l = 0.17 um) on its psd
tabs and no varactor at all.

Fix: ``layout/oscillator.tcl`` has KLayout draw the kit's own SVaricap PCell
(``layout/svaricap.py``) and reads it into Magic after ``gds readonly true``,
so its layers are kept as drawn. The devices of the extracted netlist,
varactors included, come from the kit's LVS deck (``layout/extract.tcl``),
which reads their terminals, w, l and Nx from the drawn shapes. Magic only
adds the wiring capacitance.
