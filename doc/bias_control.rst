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

The bias block gives the other blocks two gate lines, bias_n for NMOS sinks
and bias_p for PMOS sources, each at 50 uA per unit device. Each line is a
diode of eight units fed by a 400 uA leg, so the lines hold no large ratio
and come up in about a nanosecond after enable without any boost.

The reference forces the gate-source voltage of Mm1 across the rppd resistor
Rrr. The follower Mm2 feeds Rrr, and Mp1 feeds Mm1 from the PMOS master Mpr,
so the reference is self-biased and has a start-up leg (Mpk, Mnk, Mst) that
pulls the master's gate down until the source of Mm2 rises. Mm1 runs close
to its zero-temperature-coefficient density, where its Vgs rises at the slow
corners by about as much as rppd does. The reference current is 27.9 uA
at tt_1p20V_27C and stays between 26.9 uA and 29.1 uA at the other three
corners (op of the bias block alone, schematic). A beta helper (Mmf)
holds the master's drain one Vgs above its gate, which leaves Mm2 enough
drain voltage at 1.14 V.

The reference is built for headroom at 1.14 V. Node x sits at the Vgs of Mm1
plus the Vgs of Mm2, close to 0.96 V at ss_1p14V_m40C, so Mp1 has less than
0.2 V. We run the master and Mp1 at about 1.2 uA/um (L = 0.5 um) to keep
their vdss low, give Mm2 L = 1 um, and make the helper wide (64 um) on a
1 uA bias, so that the master's drain sits as close to its gate as Mm2
allows (``failures/bias_reference_headroom.rst``).

The master drives Mpq, which feeds the NMOS diode Mdq (node nq) with
100 uA. Mnq copies it into the PMOS diode Mdpp (node pp). Both diodes stay
biased while enable is low. The bias_n leg is Mpn, four times Mdpp, through
the PMOS switch Msn into the diode Mdn. The bias_p leg is Mnp, four times
Mdq, through the NMOS switch Msp into the diode Mdp. Every mirror stage is
4:1 or less. When a switch closes, the drain behind it moves by about
0.5 V and kicks the gate line through the source's gate-drain capacitance.
Because nq and pp are diodes of 100 uA, the kick dies out well inside the
settling time below. An earlier version took Mpn's gate from the reference's
helper, which runs at a few microamperes, and needed 2.4 ns to 3.1 ns
(``failures/bias_boost_end.rst``).

With enable low, Msn and Msp are open, Mon holds bias_n at vss and Mop holds
bias_p at vdd, so every mirror in the other blocks is off. The reference and
the two gate diodes stay up whenever vdd is present. This costs 0.25 mA to
0.31 mA with enable low, which buys the 3 ns budget.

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

The lines carry these gates, counted in the schematic netlists
(build/netlist/\*.spice). Together they are about 12 um2 of gate on each
line, against 4 um2 (Mdn) and 16 um2 (Mdp) in the diodes.

.. list-table:: Devices on the bias lines
   :header-rows: 1

   * - Line
     - Block
     - Devices
   * - bias_n
     - buffer
     - M6, NMOS 2/0.5 um
   * - bias_n
     - injector
     - M9, NMOS 2/0.5 um
   * - bias_n
     - oscillator
     - M5, NMOS 4/0.5 um
   * - bias_n
     - selector
     - Mbls and Mrs, NMOS 4/0.5 um each, the tap switch Mts (NMOS 20/0.13 um) and the tap pull-up Mtp (PMOS 0.3/4 um)
   * - bias_p
     - injector
     - M8, PMOS 24/0.5 um

The testbench ``benches/blocks/bias_settle.sp`` ramps the supply with enable
low, raises enable through a kit buffer at 160 ns, and later ramps the
supply again with enable high. Each device of the table above is copied
onto its line with its drain held near its working level, together with a
unit device of each kind and 120 fF of estimated wire. ``settle_ns`` runs
from enable at 50 % to the last time the worse of the two load currents
(the sum of the NMOS mirror copies, and the injector's PMOS) leaves the 5 %
band around its value 85 ns after enable. ``settle_n_ns`` and
``settle_p_ns`` are the same for each line alone. ``late_err_pct`` is the
largest load error from 5 ns after enable on. The unit currents are read
85 ns after enable, ``idd_ma`` is the bias block's own supply current just
before that, and ``idd_off_ma`` is its current with enable low.
``off_leak_pct`` is the larger of the two load currents with enable low, as
a share of its value with enable high. The ``ramp`` figures are the unit
currents after the second supply ramp. Every measure starts from a
sentinel, and the bench prints no figure if any measure found nothing.

.. list-table:: Bias figures, schematic netlist (build/netlist/bias.spice), ``tclsh benches/blocks/run.tcl benches/blocks/bias_settle.sp CORNER``
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p14V_m40C
     - ss_1p14V_105C
     - ff_1p26V_m40C
   * - settle_ns
     - 1.15
     - 1.01
     - 1.10
     - 1.03
   * - settle_n_ns
     - 1.15
     - 1.00
     - 1.04
     - 1.03
   * - settle_p_ns
     - 0.87
     - 1.01
     - 1.10
     - 0.64
   * - late_err_pct
     - 0.49
     - 0.34
     - 0.50
     - 0.20
   * - unit_n_ua
     - 50.1
     - 45.0
     - 42.7
     - 60.1
   * - unit_p_ua
     - 50.8
     - 47.9
     - 45.0
     - 59.0
   * - idd_ma
     - 1.12
     - 1.05
     - 0.99
     - 1.30
   * - idd_off_ma
     - 0.27
     - 0.27
     - 0.25
     - 0.31
   * - off_leak_pct
     - 0.0004
     - 0.000001
     - 0.0027
     - 0.00004
   * - off_bias_n_mv
     - 0.0005
     - 0.00001
     - 0.0025
     - 0.0002
   * - off_bias_p_mv
     - 0.000
     - 0.000
     - 0.002
     - 0.000
   * - ramp_unit_n_ua
     - 50.1
     - 44.9
     - 42.7
     - 60.0
   * - ramp_unit_p_ua
     - 50.8
     - 47.9
     - 45.0
     - 59.0

The unit currents stay within -15 % and +20 % of 50 uA. The spread is wider
than the reference's own, because each of the four mirror stages between
the master and a unit sees a different drain voltage from its diode, and
the difference grows with the supply. Note that every block
then follows the unit, so at ff_1p26V_m40C the mirrored currents run about
20 % high.

The block draws 1.12 mA at tt_1p20V_27C with enable high, inside its
1.5 mA budget. The boosted version drew 0.44 mA there in the same bench, and its
earlier record gave about 6 mA for 18 ns after every rising edge of enable,
a pulse that the supply network no longer has to carry.

The lines were also checked with every block hanging on them.
``benches/blocks/bias_whole.sp`` runs the whole circuit from the schematic
netlists (``tclsh benches/blocks/run.tcl -cells``), raises enable at 2 ns with
the reference on, and follows one unit probe on each line. ``settle_ns`` is
the last time the worse probe leaves its 5 % band around its value at
19.9 ns.

.. list-table:: Whole-circuit bias settling, schematic, ``tclsh benches/blocks/run.tcl -cells benches/blocks/bias_whole.sp CORNER``
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p14V_m40C
     - ss_1p14V_105C
     - ff_1p26V_m40C
   * - settle_ns
     - 1.12
     - 0.99
     - no figure
     - 1.02
   * - unit_n_ua
     - 50.1
     - 45.0
     - no figure
     - 60.1
   * - unit_p_ua
     - 50.8
     - 47.9
     - no figure
     - 59.0

At ss_1p14V_105C this deck stops at the first time point with "Timestep too
small" on the varactor's well diode (dsubw), although the kit overlay is
used and the sign-off runs of the same circuit pass that corner. The cause
was not traced, so that corner has no whole-circuit figure from this deck.

The whole-circuit settle bench gives these times from enable, with the
schematic bias, oscillator, injector and selector and the extracted buffer
and filter (``signoff sim ... settle --corner CORNER --samples 0 -j 1``).
It was run from a scratch copy of ``signoff/phase_shifter.toml`` with
``patience = 3`` added, because on the shared machine the bench ran for 15
to 24 minutes against its 20-minute limit (2.1 to 3.3 s per simulated ns).

.. list-table:: Whole-circuit settling, ns, settle bench
   :header-rows: 1

   * - Corner
     - low end, four codes
     - high end, four codes
     - time_ns
   * - tt_1p20V_27C
     - 14.98
     - 18.09 to 18.43
     - 18.43
   * - ss_1p14V_m40C
     - 14.81 to 16.71
     - 20.50
     - 20.50
   * - ss_1p14V_105C
     - 14.98 to 15.16
     - 19.98 (codes 11, 01)
     - no figure

At ss_1p14V_105C codes 00 and 10 at the high end still drift 1.09 and 1.07
degrees over the last 5 ns of their 34 ns records, so they count as
unlocked and the bench gives no time_ns. At ff_1p26V_m40C the bench stopped
in its prediction, because only two states of the staircase locked (the
+40 MHz state drifted 3.6 degrees), so it gave no time. In every record the phase first
swings through the oscillator's start-up and pull-in. At the high end at
ss_1p14V_m40C it slips about two cycles before it pulls in near 23 ns, so
that figure is set by the lock itself and not by the bias lines. At the
high end at tt it overshoots by about 10 degrees near 15 ns and creeps back
over the next 20 ns.

In a run of ``bias_whole.sp`` at tt_1p20V_27C extended to 34 ns with more
nodes saved (a scratch copy of the deck), the bias lines settle in 1.1 ns,
but the buffer's gate bias vbg comes within 10 mV of its final level only
8.8 ns after enable, and the selector's tap vbp only 28 ns after enable.
vbg starts from vss, and M10's 0.27 mA has to charge an estimated 1 pC
into the tail diode's gate line, the coupling capacitors C1 and C2 and the
pair's gates. vbp is still moving by about 70 mV over the same 20 ns in
which the phase creeps back at the high end.

Every mirror output keeps at least 50 mV over the model's vdss at every
corner. The headroom deck gives these margins at the operating point, on
the schematic bias block with the other blocks in place (``signoff sim
signoff/phase_shifter.toml headroom --corner CORNER --samples 0 -j 1``).

.. list-table:: Bias margins over vdss, mV, headroom deck, schematic
   :header-rows: 1

   * - Device
     - tt_1p20V_27C
     - ss_1p14V_m40C
     - ss_1p14V_105C
     - ff_1p26V_m40C
   * - Mm1
     - 554
     - 753
     - 542
     - 550
   * - Mpr
     - 81
     - 80
     - 99
     - 56
   * - Mp1
     - 260
     - 67
     - 142
     - 377
   * - Mpq
     - 585
     - 480
     - 474
     - 691
   * - Mnq
     - 443
     - 355
     - 342
     - 548
   * - Mpn
     - 223
     - 164
     - 93
     - 337
   * - Mnp
     - 215
     - 158
     - 96
     - 329

The tightest are Mp1 at ss_1p14V_m40C and the master Mpr at ff_1p26V_m40C.
Mpr's margin is the gap between its Vsg and the helper's Vgs, less its vdss,
so it does not grow with the supply.

The same testbench was also run outside the four corners with the
crossings of ``benches/blocks/run.tcl``.

.. list-table:: Bias figures at crossings, schematic netlist, ``tclsh benches/blocks/run.tcl benches/blocks/bias_settle.sp CORNER``
   :header-rows: 1

   * - Corner
     - settle_ns
     - late_err_pct
     - unit_n_ua
     - unit_p_ua
     - idd_ma
   * - ff_1p14V_105C (mos_ff, res_bcs, cap_bcs, 1.14 V, 105 C)
     - 1.28
     - 0.43
     - 49.9
     - 50.5
     - 1.11
   * - ss_1p26V_m40C (mos_ss, res_wcs, cap_wcs, 1.26 V, -40 C)
     - 1.03
     - 0.45
     - 50.3
     - 52.2
     - 1.15
   * - ff_res_wcs (mos_ff, res_wcs, cap_wcs, 1.20 V, 27 C)
     - 1.33
     - 0.33
     - 44.7
     - 43.4
     - 0.95
   * - ss_res_bcs (mos_ss, res_bcs, cap_bcs, 1.20 V, 27 C)
     - 0.96
     - 0.35
     - 56.2
     - 59.6
     - 1.32

At mos_ff with res_bcs, cap_bcs, 1.14 V and 105 C, control_table.sp gives
``failures = 0`` and ``edge_ps = 56``. Mismatch was not simulated for either
block, and the whole-circuit start-up bench was not rerun after the change of
the reference. The supply ramps of ``bias_settle.sp`` start the reference at
every corner and crossing above.
