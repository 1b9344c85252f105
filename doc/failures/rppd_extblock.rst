Tail resistor extracted 0.18 um long
====================================

Magic writes rppd without the EXTBlock layer (111/0). The kit's LVS deck
takes a poly resistor's body as PolyRes and EXTBlock together, so with no
EXTBlock it finds no resistor. Our first repair drew EXTBlock around the
two contact heads only, 0.18 um beyond them, and the deck then extracted the
tail resistor as w = 8 um, l = 0.18 um between vss and an unnamed net
instead of l = 1.11 um from pair_source to vss.

Fix: ``layout/extblock.py`` covers the whole resistor (PolyRes and the poly
heads that touch it) grown by 0.18 um. The deck then extracts w = 8 um,
l = 1.11 um and LVS matches.
