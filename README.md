# 5.8 GHz injection-locked phase shifter in IHP SG13G2

This is one element of a phased-array wireless-power transmitter: an LC
oscillator injection-locked to the shared 5.8 GHz reference, detuned by
Vtune to move its phase about 50 degrees either way, followed by an IQ
selector that picks one of four quadrants. Four codes and the Vtune range
together cover 360 degrees, and the output drives 50 ohm.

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
The design is explained in `doc/design.rst` (tank, injector, benches),
`doc/chain.rst` (buffer, polyphase filter, selector) and
`doc/bias_control.rst`, the review of the plan in `doc/design_review.rst`,
and each design failure met on the way in `doc/failures/`.

This is a first cut, simulated as schematics only. It locks on all four
codes at the typical corner, and the lock, span and start-up rows hold at
the corners that can be simulated, but the output power is 6 to 13 dB short
of the specification and the settling row is missed as well. Everything
open is listed, with its reason, in `signoff/pending`.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V +-5% | single supply |
| rf_in | input | -10 dBm from 50 ohm | 5.8 GHz reference, high-impedance gate input |
| vtune | input | 0 to vdd | varactor wells, phase within a quadrant |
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

All figures come from the schematics (with estimated wire loads) and from
the second CI run (`.ci/run` on commit 5cb9275, `signoff run`), unless a
row names another run. "Mismatch" is the worst of the four fixed-seed
samples that the row asks for.

| row | limit | tt_1p20V_27C | ss_1p14V_m40C | ff_1p26V_m40C | ss_1p14V_105C | status |
|---|---|---|---|---|---|---|
| coverage_typical, overlap of adjacent quadrants | at least 0 deg | 23.7 | | | | met |
| coverage, overlap | at least 0 deg | 23.7 | 48.8 | 11.1 | no run (1) | open |
| vtune_ends_locked, states locked | 8 | 8 | 8 | 8 | no run (1) | open |
| vtune_span, least span over codes | at least 100 deg | 113.6 | 138.6 | 101.0 | no run (1) | open |
| locking_range, width | at least 200 MHz | at least 323 (2) | 379 (2) | unfinished (2) | no run (1) | open |
| locking_range_low / high | at most / at least 5800 MHz | 5615.6 / above 5939 (2) | 5573.8 / 5953.6 (2) | low between 5587 and 5599 (2) | no run (1) | open |
| quadrant_steps (the project's own row), worst step error against the Control table | at most 20 deg | 0.84 (3) | | | | new |
| settling, worst of 8 states | at most 20 ns | 28.6 | 28.9 | 28.4 | no run (1) | missed |
| oscillator_startup, codes started | 4 | 4 | 4 | 4 | no run (1) | open |
| output_power, least over codes and ends | at least -6 dBm | -14.9 (mismatch -15.9) | -17.3 (mismatch -18.7) | -12.2 (mismatch -13.3) | no run (1) | missed |
| output_flatness, spread | at most 1.5 dB | 0.33 (mismatch 0.45) | 0.45 (mismatch 0.52) | 0.39 (mismatch 0.50) | no run (1) | open |
| noise_floor at 10 MHz, estimate from .noise | at most -145 dBc/Hz | -154.1 | | | | met |
| supply_power, worst locked state | at most 36 mW | 34.5 | | | | met |
| phase_noise_free at 1 MHz, Leeson estimate (stretch) | at most -100 dBc/Hz | -111.9 | | | | met |
| model_agreement, logic and flow rows | | | | | | not built |

(1) At ss_1p14V_105C every transient stops at its first steps, because the
kit's varactor model has a temperature bug above 52.5 C
(`doc/failures/varactor_hot_model.rst`). The own stand-in, `make
hot-corner`, runs the lock bench there with a run-time copy of the model
that carries the kit's later fix. Its run by hand before the last changes
to the chain gave 6 of 8 states locked (the two code-11 states drifted
1.04 and 1.07 deg in their last 5 ns; that state now holds 32 ns instead of
24), a tank span of 110 deg and -18.5 dBm, against the same limits.

(2) The range bench hit its 20-minute time-out at every corner in that run,
so sign-off has no range figure yet. The edges above are the last locked and
unlocked probes of its bisection, read from the bench's notes (each probe
is a 30 ns run judged by the 1 deg in 5 ns rule). The time-out is now
45 minutes.

(3) Computed with `measure::quadrant_error` from the phases that the
second CI run printed; the row was added after that run.

After that run the selector's bleed diode was resized, because the tail
trim had pushed the bleeds into triode (`doc/failures/selector_trim.rst`).
The chain bench (`benches/blocks/chain.sp`) at tt then gives -14.63 dBm for
the worst code, against -15.27 dBm before. The whole circuit has been run
with it only by the lock bench at tt (`signoff sim signoff/phase_shifter.toml
lock --corner tt_1p20V_27C` on a clean clone of the final commit): overlap
23.3 deg, quadrant_steps 0.90 deg, span 113.5 deg, 8 of 8 states locked,
-14.2 dBm (-14.8 dBm with mismatch), 0.43 dB spread, 34.4 mW.

The oscillator locks at every corner that can be simulated, and the
strong-injection law shows in the fits (k from 0.18 at tt to 0.45 at
ss_1p14V_m40C). The span has the least margin at ff_1p26V_m40C (101 deg),
where the injection ratio is weakest. The level chain is the weak
part: three cuts of buffer, polyphase filter and selector within the
current budget leave the output 6 to 13 dB under the specification
(`doc/chain.rst`), and its bias takes too long after enable for the 20 ns
settling row.

## Tools

The project needs the kit ihp-sg13g2 under `PDK_ROOT` (default `/opt/pdk`),
ngspice 45 with the kit's OSDI models, xschem, tclsh with tcltest, GNU make,
and the machine's sign-off command `signoff`. `signoff` is the project's
sign-off: it runs the benches at every corner and mismatch sample and holds
each figure to the specification's limits in
`signoff/phase_shifter.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, each with its reason.

| command | what it does |
|---|---|
| `make` | netlists every leaf block from xschem and runs the typical lock demo (phase and output power of each code at both Vtune ends) |
| `make check` | the measurement tests (`tclsh tests/all.tcl`) and `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/phase_shifter.toml BENCH --corner CORNER` | one bench at one corner, while designing |
| `tclsh benches/blocks/run.tcl DECK CORNER` | a block bench outside sign-off, such as `benches/blocks/chain.sp` |
| `bash .ci/run` | what CI runs: installs missing packages, then `make check`, then prints `signoff/pending` |

## Simulation time

Every ngspice run uses one thread, a step of at most 5 ps, and saves only
the vectors it measures. The command benches print ngspice's own analysis
time as `analysis_s` and `analysis_s_per_ns`; the figure for the whole
circuit below is from the lock bench at tt in the second CI run.

| corner | lock bench, ngspice analysis seconds per simulated ns |
|---|---|
| tt_1p20V_27C | 1.34 |
| ss_1p14V_m40C | 1.35 |
| ff_1p26V_m40C | 1.91 |

These were taken with eight runs sharing the eight cores, so a lone run is
faster; the plan's budget was 2 s/ns.

Wall time of each bench run in the first CI run (.ci/run on commit
fe6d5e1, 8 cores, all runs in parallel, so each run shared its core):

| bench | runs | simulated time per run | wall time per run |
|---|---|---|---|
| lock | 20 (4 corners, each nominal and 4 mismatch samples) | about 500 ns | 9 to 17 min |
| range | 4 | 400 ns and 30 ns a probe | 14 to 19 min |
| settle | 4 | 400 ns and 8 x 36 ns | 15 to 19 min |
| startup | 4 | 8 x 30 ns | 2 min |
| noise, leeson | 1 each | 12 and 25 ns | under 1 min |

The whole `.ci/run` took 41 min in that run (271 CPU minutes), against the
30 minutes that CI aims at. The runs at ss_1p14V_105C stop within seconds
(see below), so a run that reaches that corner will take longer.
