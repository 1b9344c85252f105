DC blocks drawn 30 um instead of 31.6 um
========================================

The polyphase filter's DC blocks C1 and C2 are 31.6 um by 31.6 um. Magic's
generator (``magic::gencell sg13g2::cap_cmim``) accepts at most 30 um a side,
prints "Capacitor width must be <= 30.0" and goes on, and the first layout
came out with both capacitors at 30 um. The kit's DRC deck has no such
limit, so only LVS and the simulated level would have shown it.

Fix: ``layout/polyphase.tcl`` calls the generator's drawing routine
(``sg13g2::cap_cmim_draw``) with the kit's defaults and w = l = 31.6 in a
cell of its own, ``polyphase_block``, and places that cell twice. Magic
extracts it as cap_cmim w = 31.6u l = 31.6u, DRC is clean and LVS matches.
