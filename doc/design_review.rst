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
       codes start at 5 ps and none at 50 ps, and the second CI run shows
       the same at ss_1p14V_m40C and ff_1p26V_m40C, so the finding holds and
       every bench keeps its 5 ps limit. The planned run at ss_1p14V_105C cannot be
       made, because the kit's varactor model stops every transient above
       52.5 C (``failures/varactor_hot_model.rst``). The start-up margin from
       the operating point is not printed yet (pending).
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
