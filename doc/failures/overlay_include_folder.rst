Kit overlay bypassed when the low-voltage corners come first
============================================================

The kit overlay (``failures/varactor_hot_model.rst``) copied the two
varactor wrappers and the corner file that includes them, and linked every
other file. Its test read one varactor through ``cornerMOShv.lib`` alone and
passed. The crossing run at ff_1p14V_105C still stopped every transient that
held a varactor with "Timestep too small; trouble with dsubw"
(``crossings.rst``), and that was first put down to the kit's model.

Cause: sign-off's corner header reads ``cornerMOSlv.lib`` before
``cornerMOShv.lib``, and so does ``benches/blocks/run.tcl``. The first is a
link, and ngspice resolves a relative ``.include`` from the real folder of a
linked file. It then keeps that folder for the next ``.lib`` file as well,
although that one is a plain copy in the overlay. With this order the
overlay's ``cornerMOShv.lib`` included the installed wrappers, so the fix
never reached a whole-circuit bench. A trace of the files that ngspice opens
(strace, one varactor, ss and ff at 105 C, low-voltage corners first) showed
only the installed wrappers, and ``showmod`` on the well diode gave
tlevc = 0. With the high-voltage corners first the same deck read the
overlay's copies.

The whole-circuit benches at ss_1p14V_105C ran to their end on the
installed wrapper. Why that model stops one varactor on sines but not the
oscillator was not looked into. Every figure at ss_1p14V_105C up to run D
therefore comes from the installed varactor model, without the fix.

Fix: the overlay copies every file of the kit's ngspice model folder
(436 kB), so nothing that ngspice opens from there leads back to the
installed kit. ``tests/overlay.test`` now checks that every model file is a
copy, that all but the two wrappers equal the installed files, and that one
varactor at 105 C runs with the low-voltage corners read first. That last
case fails on the previous overlay. After the fix ``varactor_cv.sp`` runs at
ff_1p14V_105C (``benches/blocks/run.tcl``, C from 399 fF at vtune = 0 to
236 fF at 1.2 V).

The lock bench at ss_1p14V_105C on the mended overlay (``signoff sim
signoff/phase_shifter.toml lock --corner ss_1p14V_105C --samples 0 -j 1``,
commit ed3c5e7, schematic with the buffer and filter extracted) gave 8 of 8
states, a span of 147.6 deg, k = 0.503 and out_p down to -17.2 dBm, against
147.7 deg, 0.50 and -17.2 dBm in run B, so the well diode's model moves the
whole circuit very little there.
