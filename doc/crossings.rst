Crossings
=========

Each block's shortest bench was run once at the crossings outside the
sign-off corners, with ``make crossings JOBS=2`` (``benches/blocks/crossings.tcl``)
on the schematics of the merged circuit, commit 9a59461 with the coil model
added to ``benches/blocks/run.tcl``'s whole-circuit header. The corners are
ff devices at 1.14 V and 105 C with bcs passives (ff_1p14V_105C), ss devices
at 1.26 V and -40 C with wcs passives (ss_1p26V_m40C), and the two corners
at tt, 1.2 V and 27 C, with passives against transistors: ff devices with
wcs passives (ff_res_wcs) and ss devices with bcs passives (ss_res_bcs).
The chain and buffer decks take their tank level by supply and temperature,
so ff_1p14V_105C runs at the hot corner's level (0.271 V a side),
ss_1p26V_m40C at the fast corner's (0.424 V) and the two tt crossings at the
typical level (0.338 V). Logs are in ``build/crossings``.

Of the 28 runs, 26 ran through and 2 failed, both at ff_1p14V_105C. Those
two failed on the kit overlay's own fault (``failures/overlay_include_folder.rst``)
and were run again on commit ed3c5e7 with the mended overlay
(``tclsh benches/blocks/run.tcl [-cells] DECK ff_1p14V_105C``); the table
gives the second figures.

Results
-------

=====================  ==============================  ================  ================  ================  ================
Bench                  Figure                          ff_1p14V_105C     ss_1p26V_m40C     ff_res_wcs        ss_res_bcs
=====================  ==============================  ================  ================  ================  ================
bias_settle            settle_ns (budget 3 ns)         1.28              1.03              1.33              0.96
bias_settle            unit_n_ua (nominal 50)          49.9              50.3              44.7              56.2
buffer_alone           buf_peak_v (0.18 V needed)      0.151             0.171             0.183             0.150
polyphase_alone        quadrature_error_deg (max 5)    0.82              0.16              0.22              0.96
chain                  pout_min_dbm (-6 dBm needed)    -15.8             -9.8              -12.0             -13.8
chain                  balance_db (max 0.5)            0.010             0.020             0.026             0.005
control_table          failures                        0                 0                 0                 0
oscillator_alone       tank_pp, V                      1.53              1.44              1.52              1.41
oscillator_alone       frequency_ghz (5.481 to 6.119)  6.084             6.197             6.041             6.241
varactor_cv            ratio                           1.69              1.68              1.72              1.65
=====================  ==============================  ================  ================  ================  ================

What the crossings show:

- At ff_1p14V_105C the varactor's model first stopped every transient that
  held it ("Timestep too small; initial timepoint: trouble with ...dsubw").
  The kit overlay did not reach these block decks, because with
  ``run.tcl``'s header the linked low-voltage corner file led ngspice to the
  installed wrappers. With every
  model file copied into the overlay both decks run there: the oscillator
  alone swings 1.53 V at 6.084 GHz and the varactor's C ratio is 1.69.
- The oscillator alone at mid-supply runs at 6.20 GHz at ss_1p26V_m40C and
  6.24 GHz at ss_res_bcs, above the 6.119 GHz that the tuning row allows
  the drawn oscillator. The schematic runs about 100 MHz above the drawn
  one (``layout.rst``), and the lock bench trims Vtune for 5.8 GHz, so this
  is a shift of vcentre and not a failure to lock, but no lock bench was
  run at these corners.
- The buffer's swing and the chain's output power fall short here as they
  do at the sign-off corners, most at ff_1p14V_105C, where the tank runs at
  the hot corner's level. Both rows are already in ``signoff/pending``.
- The bias lines, the filter, the balance and the control table hold
  everywhere. At ff_res_wcs the unit current drops to 44.7 uA, 11% under
  nominal, because the reference follows the wcs resistor.

No block was changed for the crossings, and no crossing was made a row of
the sign-off.
