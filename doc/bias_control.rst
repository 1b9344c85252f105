Bias and switch control
=======================

Switch control
--------------

The control block turns the two quadrant bits into the four gate drives of the
selector's NMOS polarity switches. Each straight output is ``enable AND code``
(``sg13g2_and2_1``) and each crossed output is ``enable AND NOT code``
(``sg13g2_nor2b_1`` with ``B_N`` on enable), so with enable low every output is
low whatever the code pins do. The block holds no state, so no output can be
unknown once the supply is up. Every output is buffered by ``sg13g2_buf_8``
because each one drives about 60 fF of switch gate, and an ``and2_2`` alone
takes 190 ps to 250 ps for an edge into that load at ss_1p14V_m40C. The straight and crossed paths use the same buffer, so both
sides of a pair switch at nearly the same time.

.. list-table:: Control ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V
   * - enable
     - input
     - high: switches follow the code; low: every output low
   * - code_i, code_q
     - input
     - quadrant bits
   * - i_straight, i_cross, q_straight, q_cross
     - output
     - gate drives of the polarity switches, high is on

The testbench ``benches/blocks/control_table.sp`` drives the three inputs
through kit buffers with 50 ps edges, steps through all eight combinations and
returns to enable low, and loads each output with 60 fF. At the end of every
step it checks each output against the expected rail with a 10 % band.
``failures`` counts the misses, including any measure that found nothing.
``edge_ps`` is the slowest 10 % to 90 % edge over the first rise and first fall
of each output.

.. list-table:: Control figures, from the schematic netlist (build/netlist/control.spice)
   :header-rows: 1

   * - Figure
     - control_table.sp, tt_1p20V_27C
     - control_table.sp, ss_1p14V_m40C
     - control_table.sp, ss_1p14V_105C
     - control_table.sp, ff_1p26V_m40C
   * - failures
     - 0
     - 0
     - 0
     - 0
   * - edge_ps
     - 63
     - 83
     - 92
     - 42

Bias
----

The reference forces the gate-source voltage of Mm1 across the rppd resistor
Rrr. The follower Mm2 feeds Rrr, and Mp1 feeds Mm1 from the PMOS master, so the
reference is self-biased and has a start-up leg (Mpk, Mnk, Mst) that pulls the
master down until the source of Mm2 rises. Mm1 runs at about 19 uA/um, close to
its zero-temperature-coefficient density, where its Vgs rises at the slow
corners by about as much as rppd does. The reference current is 27.6 uA at
tt_1p20V_27C and stays between 26.3 uA and 28.8 uA at the other three
corners, against the 9 % fall of a current that rppd alone would define. The
master Mpr has a beta helper (Mmf) so that its drain sits above its gate, which
leaves Mm2 enough drain voltage at 1.14 V. Two more copies of the helper drive
the gate lines ``pm`` (static source) and ``pmb`` (boost source), so the switching
of the boost source never disturbs the static leg.

The static legs set the lines. ``Mpn`` puts 115 uA into ``Mdn``, two NMOS load
units diode-connected on bias_n. ``Mdp``, four PMOS load units
diode-connected on bias_p, is drawn down by ``Mnp``, whose gate is bias_n.
The PMOS unit is 4 um by 0.5 um at 50 uA. The first unit was 2 um wide and
needed 0.93 V of source-gate voltage, which left bias_p so low that Mnp fell
out of saturation (``failures/bias_p_unit_density.rst``). The lines now carry
only the local mirror legs of the blocks: about 12 um2 of NMOS gate on
bias_n (injector, oscillator, buffer and selector) and the injector's sink
source (24 um by 0.5 um) on bias_p, besides about 100 fF of wire each. For
the first few nanoseconds after enable, a copy of each leg that is 20 times
wider, built on its own node (mn and mp), is joined to its line through a
transmission gate. The copy runs at the same current density as the static
leg, so the line sits at the same voltage with or without it, and removing
it leaves no step. The copy of the bias_p sink takes its gate from mn,
which settles within about half a nanosecond, so both lines charge together.

Two rppd and MIM sections from enable time the boost. The first ends the
transmission gates about 10 ns after enable at tt, and the second ends the
copies 6 ns to 10 ns later, depending on the corner. The gates turn off slowly through rppd in their drivers, so their
channel charge drains into the copy side, and the MIM capacitors Ccn and Ccp
cancel the step that the gate overlap would leave on the lines. The pair
switches must open only after the gates are fully off. In a run with the second
section as short as the first, the ff transistors with worst-case passives
showed a 5 % dip at the end of the boost.

With enable low, Mon and Mop clamp the lines to the rails, the timer is emptied
and both copies are off. The reference and its helpers stay up whenever vdd is
present, because the PMOS master would have to travel about 0.7 V through a diode of
28 uA, which does not fit in the 3 ns budget. This costs 0.085 mA to
0.11 mA with enable low.

.. list-table:: Bias ports, in subcircuit order
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.2 V
   * - enable
     - input
     - CMOS, high turns the lines on
   * - bias_n
     - output
     - gate of NMOS sinks, 50 uA per unit of w=1u l=0.5u
   * - bias_p
     - output
     - gate of PMOS sources, 50 uA per unit of w=4u l=0.5u
   * - vss
     - supply
     - ground

The testbench ``benches/blocks/bias_settle.sp`` ramps the supply with enable low,
raises enable through a kit buffer at 160 ns, and later ramps the supply again
with enable high. Each line carries one device that stands for the blocks'
gates on it (an NMOS of w=24u l=0.5u with its drain at 0.4 V, a PMOS of
w=24u l=0.5u with 0.6 V across it), a unit device of each and 120 fF of
estimated wire.
``settle_ns`` runs from enable at 50 % to the last time the worse of the
two load currents leaves the 5 % band around its value 85 ns after enable.
``late_err_pct`` is the largest load error from 5 ns after enable on, which
includes the end of the boost. The unit currents are read 85 ns after enable,
``idd_ma`` is the bias block's own supply current just before that, and
``idd_off_ma`` is its current with enable low. ``off_leak_pct`` is the larger of
the two load currents with enable low, as a share of its value with enable
high. The ``ramp`` figures are the unit currents after the second supply ramp.
Every measure starts from a sentinel, and the bench prints no figure if any
measure found nothing.

.. list-table:: Bias figures, from the schematic netlist (build/netlist/bias.spice)
   :header-rows: 1

   * - Figure
     - bias_settle.sp, tt_1p20V_27C
     - bias_settle.sp, ss_1p14V_m40C
     - bias_settle.sp, ss_1p14V_105C
     - bias_settle.sp, ff_1p26V_m40C
   * - settle_ns
     - 2.22
     - 2.64
     - 2.52
     - 1.97
   * - late_err_pct
     - 1.5
     - 2.0
     - 1.4
     - 1.5
   * - unit_n_ua
     - 49.9
     - 48.0
     - 43.4
     - 55.8
   * - unit_p_ua
     - 50.6
     - 44.7
     - 39.3
     - 59.3
   * - idd_ma
     - 0.414
     - 0.385
     - 0.344
     - 0.475
   * - idd_off_ma
     - 0.097
     - 0.096
     - 0.085
     - 0.111
   * - off_leak_pct
     - 0.0006
     - 0.000001
     - 0.0045
     - 0.00007
   * - off_bias_n_mv
     - 0.0002
     - 0.00001
     - 0.0025
     - 0.0002
   * - off_bias_p_mv
     - 0.001
     - 0.000
     - 0.001
     - 0.000
   * - ramp_unit_n_ua
     - 49.9
     - 48.0
     - 43.4
     - 55.8
   * - ramp_unit_p_ua
     - 50.6
     - 44.7
     - 39.3
     - 59.2

The boost draws about 6 mA on average for 18 ns after each rising edge of
enable (0.11 nC at tt), with peaks of 9 mA to 19 mA. The static figure above
excludes it, and the supply network has to carry it.

The unit NMOS current stays within -13 % and +12 % of 50 uA. The unit PMOS
current misses the aim of about 15 %, at -21 % at ss_1p14V_105C and +19 % at
ff_1p26V_m40C. There bias_p is only about 0.25 V, so the sink Mnp, gated at the
NMOS unit voltage, leaves saturation, and the PMOS master and Mpn see different
source-drain voltages. L=0.35u for Mnp gave the flattest ratio of the lengths
simulated.

The same testbench was also run by hand outside the four corners, with the
model sections changed.

.. list-table:: Bias figures at crossings, from the schematic netlist
   :header-rows: 1

   * - Run of bias_settle.sp
     - settle_ns
     - late_err_pct
     - unit_n_ua
     - unit_p_ua
   * - mos_ff, res_bcs, cap_bcs, 1.14 V, 105 C
     - 2.07
     - 1.4
     - 47.7
     - 48.4
   * - mos_ss, res_bcs, cap_bcs, 1.14 V, -40 C
     - 2.26
     - 1.0
     - 57.3
     - 50.1
   * - mos_ss, res_bcs, cap_bcs, 1.14 V, 105 C
     - 2.23
     - 0.9
     - 50.8
     - 41.9
   * - mos_ff, res_wcs, cap_wcs, 1.26 V, -40 C
     - 2.20
     - 3.1
     - 44.8
     - 48.4

At mos_ff with res_bcs, cap_bcs, 1.14 V and 105 C, control_table.sp gives
``failures = 0`` and ``edge_ps = 56``. A supply ramp of 5 us with enable high was
run by hand at the four corners and gave the same unit currents as the table.
Mismatch was not simulated for either block.
