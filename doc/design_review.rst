Design review
=============

The plan was reviewed before any design work, and again later, by reading it
and working concrete cases through it by hand. This table keeps each fault
that was shown with a failing case, what we did about it, and the test or run
that covers it. "Open" means the covering run still shows the fault, or has
not been run yet. Figures name the run that made them and come from the
schematic.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One fixed Vtune window cannot hold the detuning window over corners:
       with one dv, the ends detune -68/+97 MHz at ss and -120/+139 MHz at ff,
       one end unlocked, because vcentre moves along a lopsided C-V curve.
     - blocks vtune_span, vtune_ends_locked
     - The lock bench trims vcentre and places the ends at -+0.75 of the
       predicted dfL for every corner and sample. An end outside 0.05 V to
       vdd - 0.05 V counts as unlocked (``bench::ends``).
     - lock bench in the second CI run: ends at 0.439 and 0.758 V
       (vcentre 0.628 V) at ss_1p14V_m40C and 0.618 and 0.806 V (vcentre
       0.718 V) at ff_1p26V_m40C, 8 of 8 states locked at both; the case
       ``tests/cases/ends_outside.tcl`` puts an end outside the pin range and
       must count it unlocked (``tests/bench.test``). Closed at the corners
       that can be simulated.
   * - 2
     - The weak-injection law at k = 0.37 misses the locked phase by up to
       18 deg (44 against 62 deg at x = 0.7).
     - blocks model_agreement
     - Strong-injection law in the measurements and the model, with k a
       parameter.
     - ``tests/measure.test``: k = 0.37, x = 0.7 gives 62.1 deg, k near 0
       gives asin x. The model bench is not built yet (pending).
   * - 3
     - Output power has no margin at the slow corners (filter input 53 ohm,
       small DC blocks, tails that follow rppd).
     - blocks output_power
     - Chain budgeted from real impedances, PMOS bleeds under the selector
       loads, DC blocks of at least 5 pF. The first chain still reached only
       -20 dBm; see ``doc/failures/chain_level.rst`` for its cause and the
       redesign.
     - ``benches/blocks/chain.sp`` against the chain table: buffer output
       0.218 V, pair gates 0.067 V, out_p -14.2 dBm at tt and 0.194 V,
       0.060 V, -14.9 dBm at ss_1p14V_m40C (third cut). Still open: the
       chain misses the table and the specification by 8 to 11 dB after
       three cuts.
   * - 4
     - Transmission gates have a dead band at ss_1p14V_m40C.
     - blocks output_power, output_flatness at that corner
     - NMOS polarity switches with source and drain held near vss and gates
       driven to vdd, AC coupled into the pair gates.
     - ``benches/blocks/chain.sp`` at ss_1p14V_m40C prints the switch
       overdrive over one RF cycle (at least 0.55 V) and its pole with the
       pair gate (21.8 GHz), against 0.35 V and 15 GHz. Closed.
   * - 5
     - Injector DC through the centre tap moves the lock centre by a step that
       the free-running trim never sees.
     - costs margin on both Vtune rows
     - Each injector source on its own sink, bypassed by cap_cmim.
     - lock bench prints ``phase_centre_deg`` (locked phase at vcentre
       against the fitted offset): -1.6 deg at tt, 0.8 deg at
       ss_1p14V_m40C and -3.4 deg at ff_1p26V_m40C in the second CI run.
       The range bench prints ``centre_offset_mhz`` ((low + high)/2 - 5800);
       it timed out in the second CI run, and its probes put the edges at
       5573.8 and 5953.6 MHz at ss_1p14V_m40C, a centre offset of
       -36 MHz. Open: the offset is 10% of the half-range, so the locked
       range is not centred on the free-running trim.
   * - 6
     - Start-up from roundoff: a symmetric netlist starts from 1e-16 V, and
       Gear at steps of 20 ps or more damps the growing mode.
     - blocks oscillator_startup falsely, corrupts trims
     - Every free-running start is seeded with a differential charge on the
       tank (kT/C, about 60 uV, in the startup bench; a large kick where the
       start is not under test), steps of at most 5 ps.
     - startup bench prints ``started_codes`` at 5 ps and
       ``started_codes_50ps`` at 50 ps. At tt (signoff sim startup) all four
       codes start at 5 ps and none at 50 ps, and run A shows the same at
       every corner, ss_1p14V_105C included (on the kit overlay), so the
       finding holds and every bench keeps its 5 ps limit. The bench also
       prints each code's small-signal start-up margin from the operating
       point (``margin_11`` to ``margin_10``, ``margin_min``): the pair's
       gm/2 over the tank's loss at its parallel resonance, from an AC
       sweep of the tank admittance. At tt it reads 2.03 for every code
       (signoff sim startup on commit 1977420, schematic).
   * - 7
     - Range probes of 19 ns call states unlocked near the edge, so ff reads
       182 MHz for a true 210 MHz.
     - false failure of locking_range
     - Edges predicted from the law, then confirmed by 30 ns runs 1% inside
       and 1% outside, with bisection when a prediction is not confirmed.
     - ``tests/measure.test``: the synthetic record with dfL = 105 MHz gives
       210 +-2 MHz; range bench at ff_1p26V_m40C. In the circuit the law's
       edges fall about 30% inside the real ones
       (``failures/prediction_reach.rst``), so the range bench bisects them
       with up to 14 runs of 30 ns; in the second CI run the bench then ran
       past its 20-minute time-out at every corner (now 45 minutes).
   * - 8
     - The varactor ratio (about 1.6) is too small for 40% of the tank.
     - costs margin on both Vtune rows
     - Three of the widest svaricaps, about half the tank capacitance, wells
       on vtune.
     - ``benches/blocks/varactor_cv.sp`` with 0.4 V of tank swing: a
       Cmax/Cmin of 1.69 at tt, 1.68 at ss_1p14V_m40C and 1.76 at
       ff_1p26V_m40C over Vtune 0 to 1.2 V. The trims reach 5.8 GHz at every
       corner that can be simulated; lock bench at ff_1p26V_m40C.
   * - 9
     - The simulation-time budget counted each bench once.
     - costs CI time margin
     - Budget as runs x simulated time x measured rate; staircase trims in one
       transient.
     - the first CI run took 41 min on 8 cores (271 CPU minutes) and the
       second 43 min (266 CPU minutes); the lock bench at tt reports 1.34 s of ngspice
       analysis per simulated ns for the whole circuit, under the 2 s/ns of
       the budget. Each bench's time is in the README. Open: CI takes longer
       than the 30 minutes it aims at.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - What we did
     - Covered by
   * - 1
     - The overlap figure passes when two codes give the same quadrant (Q
       switches wired alike) or when the quadrants run backwards (Q+ and Q-
       swapped).
     - Before any overlap is given, each code's centre relative to code 11 is
       held to the Control table's signed step within 20 deg; otherwise no
       overlap_deg is printed.
     - ``measure::quadrant_error`` and ``measure::overlap`` with their tests
       (code_q doing nothing, Q swapped, one code 10 deg off in both
       orders), and the project's own row quadrant_steps on the lock
       bench's ``step_error_deg`` (at most 20 deg). The phases of the second
       CI run give 0.84 deg at tt.
   * - 2
     - LVS may compare the oscillator's varactors with the schematic's own
       copy, so half the varactor fingers would pass.
     - Not built yet: the oscillator layout must take the varactor's
       terminals, size and count from the drawn shapes, and a miswired
       varactor is the planted layout fault.
     - pending: ``layout_oscillator``, ``fault_layout``.
   * - 3
     - Settling from enable measured only at the Vtune centre, where locking
       is fastest.
     - The settle bench enables the circuit on all four codes at both Vtune
       ends and reports the worst time.
     - settle bench (``time_LOW|HIGH_CODE_ns`` and ``time_ns``).
   * - 4
     - Locked phases at small detunings alone give dfL sqrt((1-k)/(1+k)),
       not dfL and k.
     - The prediction adds locked phases out to 0.95 of the least dfL on both
       sides, and ``measure::fit_lock`` refuses a record with no point beyond
       45 deg on each side. The range bench bisects an edge that is not
       confirmed.
     - ``tests/measure.test`` (small-detuning record refused); lock and range
       benches print ``dfl_mhz``, ``k`` and ``fit_rms_deg``.

Findings of the first-cut review
--------------------------------

The first cut was read as at a design review, with an operating point of the
whole circuit at the four corners and locked transients. The figures below
come from run B: ``.ci/run`` (``make check``) on a clean clone of commit
41ef6f2, schematics with the buffer and the filter extracted from their
layouts. Run A, which some rows quote, is the earlier ``make check`` on a
clean clone of commit 2a01793. Findings still
failing stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - What we did
     - Covered by
   * - 10
     - The level chain reached -14.8 dBm at tt and -18.8 dBm at
       ss_1p14V_105C, with 0.067 V on the pair gates where 0.19 to 0.22 V
       is needed.
     - output_power
     - New chain: NMOS polarity switches at the filter's vss level, AC
       coupled limiter stages with 1 kohm gate biases, shared loads with
       short bleeds, 5.8 pF DC blocks, a leaner buffer and a 400 ohm filter
       (``chain.rst``). The stages stay linear at 1.3 to 2 each
       (``failures/chain_limiter_gain.rst``), so a third stage was added.
       That change of the plan has not had a review of its own. Inverter
       limiters, a PMOS first stage and 3 kohm gate biases were tried and
       dropped (``failures/chain_inverter_limiter.rst``,
       ``chain_pmos_first_stage.rst``, ``chain_gate_bias_load.rst``).
     - lock bench in run B: -10.9 dBm at tt, -13.5 at ss_1p14V_m40C, -17.2
       at ss_1p14V_105C, -8.4 at ff_1p26V_m40C, nominal, and down to
       -18.0 dBm over the mismatch samples. Open, with the attempts in
       ``chain.rst``.
   * - 11
     - The injector's sinks and driven device run in triode.
     - weakens injection, moves the lock centre
     - NMOS tail under the pair with the tank fed from vdd, so the trough
       stays above the injector's source; 80 um driven device, sinks of
       147 um on a local mirror (``design.rst``,
       ``failures/injector_triode.rst``).
     - headroom deck (``benches/headroom.sp``, own row ``headroom``): the
       driven device, the sinks and the oscillator's tail keep 67.7 mV or
       more over the cycle at every corner in run B. Closed.
   * - 12
     - Mirror outputs fed from dense PMOS units run in triode.
     - gains and currents follow vdd
     - Wider bias_p units, a low-density reference in the bias block,
       local mirrors in each block, the selector's tap leg fed through an
       rppd (``bias_control.rst``, ``failures/bias_reference_headroom.rst``,
       ``failures/chain_tap_leg.rst``).
     - headroom deck in run B: every mirror output keeps 55.8 mV or more at
       every corner except in the buffer at ss_1p14V_105C, 34.3 mV (its vbg
       source M10, whose twin in the deck was then still the old size;
       ``failures/buffer_headroom_twin.rst``). With the buffer's 80 um pair
       and a lower vbg the deck gives at least 55.8 mV at every corner
       (single-corner runs, ``failures/buffer_hot_headroom.rst``).
   * - 13
     - The settling figure was the bench window's ceiling.
     - settling row of unknown size
     - The settle bench takes the final phase only from a state that is
       locked (under 1 deg of drift over the last 5 ns) and gives no time
       otherwise. The bias block lost its boost and settles its lines in
       about 1.1 ns (``failures/bias_boost_end.rst``). The injector's
       gate-bias replica is fed from vdd and holds its level while enable
       is low (``failures/injector_gate_bias_settling.rst``), and the
       selector's tap leg carries 0.35 mA (``failures/chain_bias_settling.rst``).
     - ``tests/settle.test`` (a record settling at 32 ns reads 32 ns) and
       ``benches/blocks/injector_enable.sp`` (gate_bias within 5 mV 4.9 to
       6.3 ns after enable). Single-corner settle runs on the schematic
       selector and the drawn oscillator (commit e58a59f): 8.8 ns at tt,
       10.8 ns at ss_1p14V_m40C, 11.2 ns at ss_1p14V_105C, 14.8 ns at
       ff_1p26V_m40C. The selector's taps still take longer than the 1 ns
       rule.
   * - 14
     - The chain block bench did not stand for the circuit.
     - false headroom table
     - ``chain.sp`` is driven at each corner by half the differential tank
       level that the lock bench reports at the lower Vtune end, on the
       tank's DC level, and takes margins from the model's vdss.
     - ``chain.rst`` compares the block bench's out_p with the lock bench's
       at tt and ss_1p14V_105C.
   * - 15
     - Every transient at ss_1p14V_105C stopped in the kit's varactor
       model.
     - no row could be signed at the hot corner
     - Kit overlay under ``build/pdk`` (``failures/varactor_hot_model.rst``).
     - ``tests/overlay.test``; every bench runs at ss_1p14V_105C. The block
       decks at the ff_1p14V_105C crossing stopped until every model file
       was copied into the overlay (``failures/overlay_include_folder.rst``),
       and now run there (``crossings.rst``).
   * - 16
     - The span at ff_1p26V_m40C had 1 deg of margin, with a fitted k of
       0.05.
     - vtune_span
     - The prediction reaches 150 MHz on each side, which separates dfL
       from k. The oscillator's tail was cut to 2.4 mA and the sinks raised
       to 1.1 mA, so the lock pulls in within the bench's holds at ff
       (``failures/ff_slow_lock.rst``).
     - lock bench in run B: k of 0.30 to 0.50 and spans of 126.3 to
       147.7 deg, 8 of 8 states locked at every corner. Closed on the
       schematic.
   * - 17
     - The range bench ran past its time-out.
     - no locking-range figure
     - Bisection of each edge inside a fixed 256 MHz bracket, to 2 MHz, at
       most 8 probes an edge.
     - ``tests/measure.test`` (dfL = 105 MHz record gives 210 +-2 MHz);
       range bench in run B: 394, 444, 438 and 350 MHz at tt,
       ss_1p14V_m40C, ss_1p14V_105C and ff_1p26V_m40C. Closed.
   * - 18
     - The whole sign-off took 43 minutes.
     - CI's 30-minute aim
     - Lock bench at most 250 ns a run, range and settle within their
       budgets, and the drawn buffer's fingers merged in its netlist
       (README, Simulation time). No step or tolerance was changed after
       two more trials.
     - run B in the README: 19 min 14 s of wall time and 133 CPU minutes on
       8 cores. Closed.
   * - 19
     - A single limiter stage cannot reach its levels.
     - output_power
     - Tapered limiter behind the switches, now three stages.
     - ``chain.sp`` level table at every corner (``chain.rst``). The levels
       still fall short; open with finding 10.
   * - 20
     - The power budget did not hold with the limiters.
     - supply_power
     - Pair tails of 4.2 mA with bleeds to match, oscillator tail 2.4 mA.
     - lock bench in run B: 35.7 mW at tt. Closed, with 0.3 mW of margin.
   * - 21
     - The budgeted injector cannot make k = 0.37.
     - locking_range, vtune_span at ff
     - Sinks of 1.1 mA nominal (1.2 mA as the bias units run) and a smaller
       oscillator tail.
     - lock bench's fitted k in run B (0.30 at ff_1p26V_m40C, 0.36 at tt);
       range bench widths above.
   * - 22
     - The time budget assumed perfect packing.
     - CI's 30 minutes
     - Budget as CPU time over 8 and the longest run.
     - run B: 133 CPU minutes over 8 cores is 16.6 minutes, against 19 min
       14 s of wall time. Closed.
   * - 23
     - A long-channel bleed adds more capacitance than its resistance
       saves.
     - output_power at ss_1p14V_105C
     - Short bleeds under shared rppd loads.
     - ``chain.sp`` prints the output node's impedance, about 31 ohm with
       the 50 ohm load.

Findings on the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - What we did
     - Covered by
   * - 24
     - The Pins table gave vtune as 0 to vdd, but the output locks only
       between the Vtune ends, and a high-impedance source fails settling.
     - settling, vtune_ends_locked
     - Pins row states the window and a low-impedance source.
     - README, Pins.
