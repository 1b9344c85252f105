Oscillator layout
=================

The oscillator core (everything in ``xschem/oscillator.sch``, without the
coil) is drawn by one Magic script, ``layout/oscillator.tcl``. It places the
kit's devices and paints their wiring rectangle by rectangle, with no router.
The device sizes and finger counts sit in variables at the top of the
script, so a change of the schematic's sizes is a change of a few numbers
there. The block measures 46.5 um by 115.7 um (5379 um2).

Floorplan
---------

The block is mirrored about a vertical axis through its centre. From the
bottom up it holds:

========================  ====================================================
Row                       Contents
========================  ====================================================
tail                      R1 (rppd, 8 um by 1.11 um) on the axis, M5 to its right
pair                      M1 and M2 in one row inside a substrate tap ring
varactors                 C1 to C3 stacked on the axis
top source, lower row     two parts of M3 with the diode M4 between them
top source, upper row     the other two parts of M3
========================  ====================================================

The tank buses run in metal 2 at x = -11 um (tank_p) and x = +11 um
(tank_n), from the pair up past the varactors. Every tank connection
reaches them from its own side, so the two halves of the tank see the same
wiring.

Matching
--------

M1 and M2 are drawn as four units each of two 5 um fingers (drains outside,
source in the middle), in the common-centroid order A B B A A B B A between
two dummy units whose gates, drains and source are tied to vss. Three metal
3 bars run along the row: tank_p over the upper half of the fingers, the
common source on the centre line and tank_n mirrored below it. M1 takes its
gates (tank_n) from a track above the row and M2 its gates (tank_p) from a
track below, so the wiring of each device is the other's, mirrored about
the row's centre line.

The varactors are turned by 90 degrees, so that every G1 rail faces the
tank_p bus on the left and every G2 rail the tank_n bus on the right. Each
rail is tied to its bus by three metal 2 straps. The wells (vtune) are
picked up at the top of each varactor and run up the axis in metal 3.

M3 (104 fingers) is split into four parts of 26 fingers, placed in pairs
left and right of the axis, with M4 between the lower pair. Metal 3 bars
over the rows carry vdd to the spines at both sides and tap to two metal 4
straps near the axis, which meet at the tap pin on top.

Ports
-----

==========  =======  =========================================
Port        Layer    Place
==========  =======  =========================================
tank_p      metal 2  top of the left bus
tank_n      metal 2  top of the right bus
vtune       metal 3  left end of the strap above the varactors
tap         metal 4  top edge, on the axis
vdd         metal 3  left spine of the top source
bias_n      metal 2  bottom edge, below M5
vss         metal 1  lower side of the pair's tap ring
==========  =======  =========================================

pair_source and source_gate carry plain labels (no ports), so that both
extractions name them.

Building
--------

The layout is built in ``build/layout`` from the project's root::

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/oscillator.tcl
    klayout -b -r layout/extblock.py -rd source=build/layout/oscillator_magic.gds -rd target=build/layout/oscillator.gds
    tclsh layout/extract.tcl build/layout/oscillator.gds oscillator build/layout/oscillator_extracted.spice svaricap
    klayout -zz -r layout/picture.py -rd gds=build/layout/oscillator.gds -rd png=build/layout/oscillator.png

The first step also has KLayout draw the kit's SVaricap PCell
(``layout/svaricap.py``), because Magic's own varactor generator fails the
kit's DRC deck (``failures/svaricap_generator.rst``). The second adds the
EXTBlock layer that Magic leaves out of its rppd (``failures/rppd_extblock.rst``).
The third writes the netlist that sign-off simulates, and the fourth a
picture of the layout.

The positions of the wiring follow from those variables and from the
generators' fixed spacings. As a check, a copy of the script with other
sizes (varactors of Nx = 7, pair fingers of 6 um, parts of 20 fingers and a
6 um by 1.5 um resistor) stayed DRC clean, and LVS differed from the
schematic only in those sizes.

The MOS devices use Magic's generator with ``conn_gates 1``, except
M5. For a single finger of 4 um by 0.5 um that option draws the gate's metal
2 bar 0.15 um from the drain and source strips (M2.b), so M5 keeps its two
separate gate contacts, and the unused upper one gets a metal 2 stub to meet
the minimum area (M2.d).

Extraction
----------

Magic does not extract sg13_hv_svaricap, so the oscillator is signed off on
its own extracted netlist (``extracted`` in ``signoff/oscillator.toml``).
``layout/extract.tcl`` takes every device from the kit's KLayout LVS deck,
run flat on the final GDS as sign-off runs it for LVS. The deck reads each
varactor's terminals (G1, W, G2, bn), w, l and Nx from the drawn shapes, so
the netlist that is simulated is the one that is compared with the
schematic. Magic then extracts the flattened layout for capacitance only,
and the capacitors between labelled nets are added. A varactor drawn short
fails both checks: with Nx = 8 in the script, LVS reports m = 24 against 27
and the extracted netlist is refused for the same count.

Before Magic extracts, the varactor cell is emptied (the ``svaricap``
argument), so its own fingers count as part of the device, as they do
inside any MOS that Magic recognises. The kit's C-V model is fitted to this
fixed cell, and we take it to hold the capacitance of the cell's own metal.
Kept, those fingers would add 8.9 fF from G1 to G2 and 8.7 fF from each gate
to the well for every varactor (Magic on the cell alone), 28 fF between the
tank nets and 27 fF from each tank net to vtune in all. This is the largest
open question of the extraction: with them the oscillator alone runs at
5.69 GHz at tt instead of 5.88 GHz.

The extracted netlist holds 481 fF of wiring capacitance. Another 1.6 fF on
the resistor's own poly, which is on no labelled net, is dropped. Sign-off
requires at least half of what its own Magic extraction finds (about
559 fF, varactor cells included). The larger terms are:

=======================  ==========
Nets                     fF
=======================  ==========
vdd, tap                 239
vdd, source_gate         104
source_gate, tap         30.8
tank_p, vss              22.9
tank_n, vss              21.7
pair_source, tank_p      14.5
pair_source, tank_n      14.4
source_gate, vss         14.4
tank_p, tank_n           6.7
=======================  ==========

Results
-------

Run ``signoff run signoff/oscillator.toml -j 1`` on the work tree, extracted
layout, with PDK_ROOT on the kit overlay that mends the varactor's hot
model: SIGNOFF PASS.

=============  ==================================================
Check          Result
=============  ==================================================
drc            0 violations in the kit's KLayout deck (antenna and density rules not run)
lvs            match, by the kit's KLayout deck (sign-off uses it for the varactors)
pex            481 fF of wiring in the project's extracted netlist
spec           oscillator_swing met at all four corners
=============  ==================================================

The row ``oscillator_swing`` runs ``benches/blocks/oscillator_alone.sp``:
the oscillator alone with the coil model, vtune at half the supply, bias_n
from a diode of M5's size at 200 uA, started by a kT/C-sized charge of 38 aC
on the tank. The swing is measured from 22 ns to 25 ns. The frequency is
printed as well, but has no limit.

==================  ========================  ====================
Corner              Tank swing (V, diff. pp)  Frequency (GHz)
==================  ========================  ====================
tt_1p20V_27C        2.53                      5.88
ss_1p14V_m40C       2.43                      5.90
ss_1p14V_105C       2.50                      5.96
ff_1p26V_m40C       2.58                      5.79
==================  ========================  ====================

From the schematic (``signoff sim signoff/oscillator.toml oscillator_alone
--corner tt_1p20V_27C --schematic``) the same bench gives 2.58 V and
6.11 GHz, so the drawn oscillator runs 3.8% lower at the same vtune. Of
this, 1.8% comes from the devices as drawn (the extracted netlist without
any wiring capacitance runs at 6.00 GHz) and the rest from the wiring. The
schematic's estimate of 30 fF a side in ``spice/wire_loads.spice`` is low:
a tank net sees about 22 fF to vss, 14 fF to pair_source and 7 fF to the
other tank net, besides the drawn junctions of the pair.

The whole circuit was run with the oscillator's layout and extracted netlist
named in a copy of ``signoff/phase_shifter.toml``, the other blocks still as
schematics and the oscillator's estimated wire loads still in
``spice/phase_shifter.spice`` (``signoff sim ... lock --corner tt_1p20V_27C
--samples 0``). At tt_1p20V_27C all eight states locked, with vcentre at
0.821 V, a least span of 102.0 deg, an overlap of 11.7 deg and 34.4 mW. From
the schematics the README gives 113.6 deg and 23.7 deg, so the drawn
oscillator takes about 12 deg off the span, and the span row is left with
2 deg of margin. An earlier extraction that kept the varactor cells' own
capacitance put vcentre at 0.997 V, where the lock bench stopped because its
locking law fitted the locked phases only to 8.7 deg rms. The startup bench
(same copy, that earlier extraction) started all four codes at tt. No other
corner has been run on the whole circuit with the drawn oscillator.

Not yet done
------------

- The dummies of the pair are tied to vss and the deck drops them, so the
  extracted netlist does not hold them.
- Antenna rules and the density rules are not run on the block.
- The source_gate line runs up the right side only, so the top source is
  not fully mirrored.
- No [[fault]] is planted in the layout yet. Setting var_nx to 8 in a copy
  of the script fails lvs and pex, as above, and would serve.
