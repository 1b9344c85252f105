Drawn selector loses 7 dB of output power to its wiring
=======================================================

With the drawn selector in the whole circuit (its layout key in
``signoff/phase_shifter.toml``, its estimated output loads emptied) the lock
bench at tt lost one of its eight states and the output power fell from
-10.73 dBm to -17.59 dBm (``signoff sim signoff/phase_shifter.toml lock
--corner tt_1p20V_27C --samples 0 -j 1``, commit 81252e6, extracted
selector, figures in ``layout.rst``, Selector layout).

Cause: on the chain's block bench at tt the extracted selector gives
-18.54 dBm, and the same netlist without its wiring capacitors -11.50 dBm,
against -11.44 dBm from the schematic. The devices are as drawn, and the
loss is the wiring. Each limiter output carries 19 to 27 fF, and the
couplings' bottom plates load the next gates. The stages run close to their
pole at 5.8 GHz, so each loses about a fifth of its gain. The block is
228.8 um by 321.4 um, and the limiter outputs run the length of a lane.

The state lost at tt is code 01 at the low Vtune end. Its phase still moves
about 1 deg in the last 5 ns of its 7 ns hold after the code step, against
0.6 deg with the schematic selector.

Not fixed. The selector keeps its own sign-off on the extracted layout
(``signoff/selector.toml``: DRC, LVS and the balance row), and the whole
circuit keeps the schematic with its estimated output loads until the
wiring on the limiter outputs and gates is about halved, which needs a
tighter floorplan of each lane.
