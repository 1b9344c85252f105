Chain bench ran at 1.2 V at every corner under sign-off
=======================================================

``benches/blocks/chain.sp`` set ``.param vdd=1.2`` of its own. Sign-off
puts the corner's ``.param vdd`` ahead of the deck's lines, and ngspice
keeps the later definition, so the selector configuration's chain bench
ran at 1.2 V at ss_1p14V_m40C, ss_1p14V_105C and ff_1p26V_m40C. The figures
in doc/chain.rst were not affected, because ``run.tcl`` renames the deck's
own line before it runs.

The same holds for any deck that sets vdd itself. An operating point of
the headroom deck's netlist, as sign-off wrote it for ss_1p14V_m40C, gave
v(vdd) = 1.2 V, and 1.14 V once the deck's own line was removed.

Fix: ``chain.sp`` no longer sets vdd, so it takes the corner's value both
from sign-off and from ``run.tcl``.
