Startup bench finds no pair in the extracted oscillator
=======================================================

With the drawn oscillator in the whole circuit, the startup bench stopped
with "no such device or model name n.xdut.xoscillator.xm1.nsg13_lv_nmos"
(``signoff sim signoff/phase_shifter.toml startup --corner ss_1p14V_105C
--samples 0 -j 1``, extracted oscillator, sizes not committed). The bench
reads the pair's gm at the operating point by the schematic's names, M1
and M2, and the extracted netlist names its merged devices XMG1 and up.

Fix: the Makefile's rule for ``build/layout/oscillator_extracted.spice``
first renamed the two merged pair devices XM1 and XM2 with sed, by their
drain, gate and source nets. That fix moved into ``layout/devices.tcl``:
with ``-merge -ports``, every merged device takes the name of the
schematic's device of the same model, length, gate, bulk and pair of
diffusions, where the schematic has exactly one, and keeps an XMG name
otherwise (``tests/extract.test``). Every device of the four drawn blocks
now carries its schematic name, and the netlists are otherwise unchanged.
The bench then runs as on the schematic.
