Varactor model aborts every transient at the hot corner
=======================================================

Every bench at ss_1p14V_105C stopped with "Timestep too small" a few
nanoseconds in. A deck with one sg13_hv_svaricap, its gates on ideal sines
and its well on a DC source, reproduces it without any other device: it
runs at 27 C and 50 C and fails at 60 C, 80 C and 105 C whenever the well
sits above about 0.2 V, and it fails even with every terminal at DC.

Cause: the kit's wrapper for the varactor (sg13g2_svaricaphv_mod.lib in
ihp-sg13g2 0.3.0, as installed here) gives its well-to-substrate diode
dsubw a junction potential vj = 0.1 V and no tlevc, so ngspice's default
temperature law drives that potential through zero near 52.5 C. Above it
the depletion charge of a reverse-biased well takes the log of a negative
number. This is the kit's own bug (its issue tracker lists it as fixed later
by tlevc = 1 on that model card); nothing in our circuit causes it.

Fix: the kit is not ours to edit, and sign-off reads it from PDK_ROOT, so a
later subcircuit of the same name in the project would be ignored. The
Makefile therefore builds a kit overlay under ``build/pdk`` with
``tcl/kit_overlay.tcl``: a tree of links to the installed kit in which only
the two varactor wrappers (nominal and mismatch) are copies, each with
``tlevc = 1`` appended to its ``.model dsubw d`` line, the kit's own later
fix. Every other file of the kit's ngspice model folder is copied unchanged
as well, because ngspice resolves a relative ``.include`` from the real
folder of a linked file and would otherwise reach the installed wrapper
(``overlay_include_folder.rst``: with only the corner file copied, the fix
was bypassed whenever the low-voltage corners were read first). The build fails unless that card is found exactly once in each file,
and ``tests/overlay.test`` checks that the overlay differs from the
installed kit in exactly those two lines, and that one varactor at 105 C
stops a transient with the installed kit and runs with the overlay, also
after the low-voltage corners. ``make``, ``make check`` and CI
netlist and sign off with PDK_ROOT on the overlay, so ss_1p14V_105C is
signed like the other corners. The design is not changed to dodge the bug:
the wells must sit on vtune, above the substrate.
