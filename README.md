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
codes at the typical corner, and the oscillator's rows hold at the corners
that can be simulated, but the output power is 8 to 10 dB short of the
specification and the settling and supply power rows are missed as well.
Everything open is listed, with its reason, in `signoff/pending`.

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

RESULTS_TABLE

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

SIMULATION_TIME
