Kit overlay bypassed by the block benches' corner header
========================================================

The kit overlay (``failures/varactor_hot_model.rst``) copied the two
varactor wrappers and the corner file that includes them, and linked every
other file. Its test read one varactor through ``cornerMOShv.lib`` alone and
passed. The crossing run at ff_1p14V_105C still stopped every transient that
held a varactor with "Timestep too small; trouble with dsubw"
(``crossings.rst``), and that was first put down to the kit's model.

Cause: ``benches/blocks/run.tcl`` writes a corner header that reads
``cornerMOSlv.lib`` before ``cornerMOShv.lib`` and includes nothing after
the corner files. The first is a link, and ngspice resolves a relative
``.include`` from the real folder of a linked file. With this header it
carried that folder over to the overlay's ``cornerMOShv.lib``, although that
one is a plain copy, so the block decks included the installed wrappers. A
trace of the files that ngspice opens (strace, one varactor, ss and ff at
105 C) showed only the installed wrappers, and ``showmod`` on the well
diode gave tlevc = 0. With the high-voltage corners first the same deck
read the overlay's copies.

Sign-off's own header ends with an ``.include`` of the kit's bondpad
library after the corner files. Traced the same way on the previous
overlay, with the lock bench's header at ss_1p14V_105C, ngspice opened the
overlay's wrapper and the varactor ran; without that last line it opened
the installed one and stopped. So the sign-off runs were on the mended
model, and only the block decks run through ``run.tcl`` at 105 C (the
crossing at ff_1p14V_105C among them) were not.

Fix: the overlay copies every file of the kit's ngspice model folder
(436 kB), so nothing that ngspice opens from there leads back to the
installed kit. ``tests/overlay.test`` now checks that every model file is a
copy, that all but the two wrappers equal the installed files, and that one
varactor at 105 C runs with the low-voltage corners read first and nothing
after them. That last case fails on the previous overlay. After the fix
``varactor_cv.sp`` runs at ff_1p14V_105C (``benches/blocks/run.tcl``, C from
399 fF at vtune = 0 to 236 fF at 1.2 V).

The lock bench at ss_1p14V_105C on the mended overlay (``signoff sim
signoff/phase_shifter.toml lock --corner ss_1p14V_105C --samples 0 -j 1``,
commit ed3c5e7) gave 8 of 8 states, a span of 147.6 deg and k = 0.503,
against 147.7 deg and 0.50 in run B, as sign-off's header leads one to
expect.
