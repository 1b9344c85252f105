# 5.8 GHz injection-locked phase shifter in IHP SG13G2

This is one element of a phased-array wireless-power transmitter: an LC
oscillator injection-locked to the shared 5.8 GHz reference, detuned by
Vtune to move its phase about 50 degrees either way, followed by an IQ
selector that picks one of four quadrants. Four codes and the phase that
Vtune moves between its ends together cover 360 degrees, and the output
drives 50 ohm.

```
 rf_in --[injector]--+                          code_i code_q enable
  50 ohm, -10 dBm    |                                 |
                 tank_p/tank_n <--[oscillator]-- vtune [control]--switch drives
                     |          (coil, Q = 12)          |
                 [buffer] --> [polyphase] --I+ I- Q+ Q--> [selector] --> out_p, out_n

 enable --> [bias] --> bias_n, bias_p to every block
```

The leaf blocks are xschem schematics in `xschem/` (injector, oscillator,
buffer, polyphase, selector, bias, control), the coil and the top level
(`phase_shifter`) are SPICE in `spice/`, and the estimated wire loads sit
apart in `spice/wire_loads.spice` so that a drawn block can drop its own.
The oscillator, the buffer, the polyphase filter and the selector are also
drawn in Magic (`layout/`, `doc/layout.rst`). The design is explained in `doc/design.rst`
(tank, injector, benches), `doc/chain.rst` (buffer, polyphase filter,
selector) and `doc/bias_control.rst`, the review in `doc/design_review.rst`,
the runs at the crossings outside the sign-off corners in `doc/crossings.rst`,
and each design failure met on the way in `doc/failures/`.

This is the fourth cut of the circuit. The whole-circuit benches simulate
the extracted layouts of the oscillator, the buffer and the polyphase
filter, and the schematics of the injector, selector, bias and control. All
eight states lock at every corner, and the span, locking range, settling,
start-up, quadrant steps, headroom, noise floor and supply rows are met.
The output power is still 2 to 12 dB short of the specification, and the
buffer's swing misses its own row. The selector is drawn and signed off on
its own, but its wiring costs 7 dB of output power, so the whole circuit
keeps its schematic, and the extracted rows are not yet met on a fully
drawn core. The model, the control logic in SystemVerilog with its flow,
and the datasheet are not built. Everything open is listed, with its
reason, in `signoff/pending`.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V +-5% | single supply |
| rf_in | input | -10 dBm from 50 ohm | 5.8 GHz reference, high-impedance gate input |
| vtune | input | vcentre -+ 0.75 dfL (the Vtune ends), driven through 100 ohm in the testbenches | varactor wells, phase within a quadrant. The output locks only between the Vtune ends, and towards 0 V and towards vdd the oscillator runs free. vcentre, the Vtune at which the oscillator runs free at 5.8 GHz, and the ends move with process, supply and temperature, so Vtune must be set for the part's own corner and temperature. The lock bench on commit ed06748 put vcentre between 0.861 and 1.103 V and the ends between 0.679 and 1.192 V over the four corners (oscillator, buffer and filter extracted, the rest schematic, no mismatch, see Layouts, section Lock with the drawn oscillator). A high-impedance source, such as 10 kohm, was seen to fail the settling after enable, so vtune must be driven from a low-impedance source. |
| code_i, code_q | input | CMOS | quadrant select |
| enable | input | CMOS | high: on; low: every block off |
| out_p, out_n | output | 50 ohm each, AC coupled | phase-shifted 5.8 GHz |

| enable | code_i | code_q | phase step |
|---|---|---|---|
| 0 | x | x | output off |
| 1 | 1 | 1 | +45 |
| 1 | 0 | 1 | +135 |
| 1 | 0 | 0 | -135 |
| 1 | 1 | 0 | -45 |

## Results

Run E is `.ci/run` on a clean clone of commit 0fcd4c5 (CI=true, empty HOME,
shared/ beside it). It ended with exit status 0: SIGNOFF PASS for the
oscillator, polyphase filter and selector, SIGNOFF OPEN for the buffer (its
swing row) and for the whole circuit (output power and the parts not yet
built). The commits after it change only documents. The table is
`make results RUN="run E"` on that run. A cell with two figures gives the
range over the four fixed-seed mismatch samples that the row asks for.
"schematic" is what sign-off says of a whole-circuit row: the injector,
selector, bias and control are schematics with estimated wire loads, and
the oscillator, buffer and filter are their extracted layouts. "layout" is
a block's own configuration on its extracted layout. The noise floor is
-145.02 dBc/Hz, which the table rounds.

| row | limit | tt_1p20V_27C | ss_1p14V_m40C | ss_1p14V_105C | ff_1p26V_m40C | netlist |
|---|---|---|---|---|---|---|
| buffer.buffer_swing | at least 0.18 V | 0.1635 | 0.1256 | 0.1311 | 0.1943 | layout, run E |
| oscillator.oscillator_swing | at least 0.4 V | 1.43 | 1.25 | 1.374 | 1.528 | layout, run E |
| oscillator.oscillator_tuning | 5.481 to 6.119 GHz | 5.929 | 5.986 | 6.065 | 5.786 | layout, run E |
| phase_shifter.coverage_typical | at least 0 deg | 46.83 |  |  |  | schematic, run E |
| phase_shifter.coverage | at least 0 deg | 46.83 | 32.64 | 38.04 | 31.57 | schematic, run E |
| phase_shifter.vtune_ends_locked | at least 8  | 8 | 8 | 8 | 8 | schematic, run E |
| phase_shifter.vtune_span | at least 100 deg | 137 | 123.3 | 128.3 | 121.4 | schematic, run E |
| phase_shifter.locking_range | at least 200 MHz | 430 | 470 | 484 | 396 | schematic, run E |
| phase_shifter.locking_range_low | at most 5800 MHz | 5561 | 5537 | 5555 | 5587 | schematic, run E |
| phase_shifter.locking_range_high | at least 5800 MHz | 5991 | 6007 | 6039 | 5983 | schematic, run E |
| phase_shifter.settling | at most 20 ns | 8.776 | 10.84 | 11.19 | 14.81 | schematic, run E |
| phase_shifter.oscillator_startup | at least 4  | 4 | 4 | 4 | 4 | schematic, run E |
| phase_shifter.output_power | at least -6 dBm | -11.58 to -10.72 | -14.87 to -13.13 | -17.92 to -16.59 | -9.627 to -7.727 | schematic, run E |
| phase_shifter.output_flatness | at most 1.5 dB | 0.2914 to 0.4677 | 0.3797 to 0.6199 | 0.6355 to 0.9188 | 0.1029 to 0.3143 | schematic, run E |
| phase_shifter.noise_floor | at most -145 dBc/Hz | -145 |  |  |  | schematic, run E |
| phase_shifter.supply_power | at most 36 mW | 35.62 |  |  |  | schematic, run E |
| phase_shifter.phase_noise_free | at most -100 dBc/Hz | -108.3 |  |  |  | schematic, run E |
| phase_shifter.quadrant_steps | at most 20 deg | 0.2989 | 0.713 | 0.4523 | 0.1677 | schematic, run E |
| phase_shifter.headroom | at least 50 mV | 81.32 | 67.03 | 64.17 | 55.8 | schematic, run E |
| polyphase.polyphase_quadrature | at most 5.0 deg | 0.5989 | 0.2718 | 0.4724 | 0.6631 | layout, run E |
| selector.output_balance | at most 0.5 dB | 0.01266 | 0.03965 | 0.02753 | 0.01561 | layout, run E |

Missed in run E, each in `signoff/pending`: output_power at every corner
and buffer_swing at three corners. The extracted rows are not met on a
fully drawn core, because the whole circuit keeps the selector's schematic
(`doc/failures/selector_wiring_loss.rst`). The model, logic and flow rows
are not built. The stretch row phase_noise_free (-108.3 dBc/Hz) gates
nothing.

The lock bench also prints the harmonics of out_p and the fitted injection
ratio k. In run E, k is 0.41 at tt, 0.43 at ss_1p14V_m40C, 0.40 at
ss_1p14V_105C and 0.36 at ff_1p26V_m40C, nominal, and the harmonics are at
worst -23.1 dBc (second) and -27.3 dBc (third), both at ff_1p26V_m40C. The
start-up bench's small-signal margin (gm over the tank loss at resonance)
is 1.52 at tt, 1.51 at ss_1p14V_m40C, 1.28 at ss_1p14V_105C and 1.81 at
ff_1p26V_m40C.

The hot corner runs on a kit overlay: `make` builds `build/pdk` from the
installed kit, with links for every file except the two sg13_hv_svaricap
wrappers, which get `tlevc = 1` on their `dsubw` model card (the fix of the
kit's own later release), and every other file of the kit's ngspice model
folder, copied unchanged so that ngspice reaches the patched copies
whatever order the corner files are read in (`doc/failures/overlay_include_folder.rst`). The installed wrapper
drives the well diode's junction potential through zero at 52.5 C, which
stopped every transient at ss_1p14V_105C. `make`, `make check` and CI set
PDK_ROOT to the overlay; `tests/overlay.test` shows that it differs from the
installed kit in exactly those two lines. Up to run D the overlay linked
the low-voltage corner file, and through it the block decks of
`benches/blocks/run.tcl` still read the installed wrappers at 105 C;
sign-off's own header reached the copies.

## Tools

The project needs the kit ihp-sg13g2 under `PDK_ROOT` (default `/opt/pdk`),
ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout with its
Python module, tclsh with tcltest, GNU make, and the machine's sign-off
command `signoff`. `signoff` is the project's sign-off: it runs the benches
at every corner and mismatch sample and holds each figure to the
specification's limits in `signoff/phase_shifter.limits.toml`, and for the
drawn blocks also DRC and LVS (`signoff/oscillator.toml`, `signoff/buffer.toml`,
`signoff/polyphase.toml`, `signoff/selector.toml`). Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, each with its
reason.

| command | what it does |
|---|---|
| `make` | builds the kit overlay, netlists every leaf block from xschem and runs the typical lock demo (phase and output power of each code at both Vtune ends) |
| `make check` | the tests (`tclsh tests/all.tcl`), the drawn blocks' layouts, and `signoff run` on every configuration in `signoff/` |
| `make layout`, `make pictures` | every drawn block's layout in `build/layout` and its extracted netlist (`layout/extract.tcl`, fingers merged), and the committed pictures `doc/images/BLOCK_layout.png` |
| `make results RUN=NAME` | the results table below, from the values that the last `make signoff` left in `build/signoff/*/spec/values.csv`, each figure named by RUN |
| `make crossings` | each block's shortest bench at ff 1.14 V 105 C, ss 1.26 V -40 C and with passives against transistors, outside CI |
| `signoff sim signoff/phase_shifter.toml BENCH --corner CORNER` | one bench at one corner, while designing (with PDK_ROOT on `build/pdk`) |
| `tclsh benches/blocks/run.tcl DECK CORNER` | a block bench outside sign-off, such as `benches/blocks/chain.sp` |
| `bash .ci/run` | what CI runs: installs missing packages, then `make check`, then prints `signoff/pending` |

## Simulation time

Every ngspice run uses one thread, a step of at most 5 ps and the tolerance
of the first cut (gear, reltol 1e-4), and saves only the vectors it
measures. No step or tolerance was changed in this cut. Three trials of the
lock bench at tt on commit 1977420 (signoff sim, schematic, no samples) were
compared with the present settings, while other runs shared the machine, and none was adopted:

| trial | ngspice time | largest phase change | largest power change |
|---|---|---|---|
| present settings | 325 s | | |
| maximum step 10 ps | 355 s | 0.80 deg | 0.006 dB |
| reltol 1e-3 | 133 s | 5.9 deg | 0.12 dB |
| KLU in place of Sparse | predict run 179 s against 142 s | not finished | |

Two more trials were run on the merged circuit of this cut (lock bench at
tt, commit 0a370f7's circuit, copies of the bench scripts with only the
option line changed, compared by ngspice's Newton iterations because the
machine was shared):

| trial | Newton iterations | largest phase change | largest power change |
|---|---|---|---|
| present settings | 332,800 | | |
| reltol 3e-4 | 198,200 | 51.7 deg | 0.22 dB |
| trapezoidal integration, reltol 1e-4 | 219,300 | 9.0 deg | 0.08 dB |

Neither was adopted. Both moved the trim's vcentre by 30 to 40 mV, and the
ends and phases follow it. What was adopted is the drawn buffer's netlist
with its 207 fingers merged into 9 devices (`doc/layout.rst`, Drawn blocks
in the whole circuit): the same lock run at tt then needed 432 s of
ngspice time instead of 720 s for the same iterations. The phases at the
low Vtune end stayed within 0.5 deg and the powers within 0.16 dB, but the
high end moved 15 mV (the +80 MHz prediction state drifted 0.94 deg
against 1.30 deg before, and so counted as locked), and its phases moved
by up to 14 deg with it.

The step is set by the tolerance, not by the 5 ps limit, so a longer limit
saves nothing. The looser tolerance is 2.4 times faster but moves the
phases by far more than the 0.5 deg allowed, mostly through the trim and the
ends that follow from it. The command benches
print ngspice's own analysis time as `analysis_s` and `analysis_s_per_ns`.

| bench | runs | simulated time per run |
|---|---|---|
| lock | 20 (4 corners, each nominal and 4 mismatch samples) | at most 250 ns (8-point map, one prediction staircase, one record for both ends) |
| range | 4 | 466 ns at tt (map and 15 probes of 30 ns) |
| settle | 4 | 426 ns (map, prediction, 8 runs of 34 ns) |
| startup | 4 | 4 operating points with an AC sweep, 4 x 30 ns at 5 ps and 4 x 30 ns at 50 ps |
| noise, leeson | 1 each | short |

Run B, the whole `.ci/run` (CI=true, empty HOME, a clean clone of commit
41ef6f2 with shared/ beside it), took 19 min 14 s of wall time and 133 CPU
minutes (7913 s user, 45 s system) on 8 cores. Before the drawn buffer's
fingers were merged, the earlier cut's run on commit 1a78e24 took 35 min
46 s and 243 CPU minutes, and the CPU time of the ngspice runs varied by
about a fifth from run to run on this machine.
In run B the lock bench ran at 0.75 to 1.04 s of ngspice analysis per
simulated ns.

Run C, the same script on commit 09bd477 (the same circuits and benches as
run B, with `noise_floor` added to `signoff/pending`), ended with exit
status 0 in 19 min 19 s and 136 CPU minutes. Its figures differ from run
B's by up to 0.4 deg of span, 2 MHz of locking range and 0.2 deg of
quadrant step. Magic listed the extracted wiring capacitors of the buffer
in a different order on each build, and ngspice's rounding follows the
order of the elements. `layout/extract.tcl` now sorts them, and two builds
in a row gave the same extracted netlists.

Run D, `.ci/run` on a clean clone of commit bf15625 (the bench scripts'
shared control head and the sorted extraction, circuits unchanged), ended
with exit status 0 in 19 min 31 s of wall time and 136 CPU minutes on 8
cores.

Run E, `.ci/run` on a clean clone of commit 0fcd4c5 (the drawn oscillator
in the whole circuit, the injector's gate bias fed from vdd, the selector's
wider tap leg, the buffer's 80 um pair, and the drawn selector signed off on
its own), ended with exit status 0 in 25 min 3 s of wall time and 181 CPU
minutes (10778 s user, 63 s system) on 8 cores. The selector's own
configuration, which simulates the extracted buffer, filter and selector
(109 devices and 494 wiring capacitors) at every corner and again for its
planted fault, is new in this run. In run E the lock bench ran at 0.80 to
1.90 s of ngspice analysis per simulated ns while the other configurations
shared the cores.

Run F, `.ci/run` on a clean clone of commit 9a69700 (run E's circuits, with
merged extracted devices named after the schematic's and the layout
scripts' shared helpers), ended with exit status 0 in 26 min 31 s of wall
time and 184 CPU minutes (10967 s user, 63 s system) on 8 cores. Its
results table is identical to run E's, figure for figure.

Run G, `.ci/run` on a clean clone of commit 710fd31 (run F's circuits, with
the vtune row of the Pins table rewritten), ended with exit status 0 in
24 min 59 s of wall time and 172 CPU minutes (10240 s user, 58 s system) on
8 cores. Run H, the same on commit ea2b01f (documents and one layout
comment changed since run G), ended with exit status 0 in 26 min 1 s and
182 CPU minutes (10884 s user, 61 s system). The results tables of both
runs are identical to run E's.
