Limiter stages stay linear at 5.8 GHz
=====================================

The limiter was planned to switch fully in both stages: 0.09 V on the first
stage's gates giving 0.18 V at its drains, and 0.25 V on the pair gates. On
the schematic, with the 0.8 mA and 2.4 mA split of the plan, the first stage
gave a gain of 1.28 and the driver 1.6, and the pair gates got 0.097 V at tt
(benches/blocks/chain.sp, schematic).

Cause: at 5.8 GHz each stage's gain is about its gm over the capacitance on
its output. The first stage's output carries the driver's gate through the
coupling capacitor, its own drains and bleed, and the driver's 1 kohm gate
bias, about 80 fF beside 670 ohm, which gives 305 ohm. At 0.8 mA the stage
has about 4.2 mS, so its gain is 1.3. The driver sees the pair gate the same
way. Neither stage reaches an input at which it would limit, so the chain
is a small-signal amplifier of about 1.8 from the filter outputs to the pair
gates, after 2.5 dB of switch and coupling loss.

What was tried, each a scratch run of the block bench at tt from the state
before it. The first complete chain, with the plan's currents, 0.12, 0.2 and
0.4 pF couplings, a 12 um first stage and 60 um pairs, gave -15.9 dBm.

====================================================  ==========
change                                                out_p, dB
====================================================  ==========
couplings 0.3, 0.5 and 0.8 pF, first stage 16 um      +1.5
PMOS bleeds in both limiter stages, loads 2 and 1 k   +0.5
first stage 1.35 mA, driver 1.6 mA (was 0.8, 2.4)     +0.8
driver 32 um instead of 16 um                         -0.2
output pair 30 or 60 um instead of 40 um              -0.2, -0.3
filter 330 ohm instead of 400 ohm                     -0.15
====================================================  ==========

The current was moved from the driver to the first stage because a linear
chain gains more from the stage with the smaller input. The budget's 6.4 mA
for the limiters is not all used, because the whole circuit's supply row
left no room.

A third stage. Each path now has a first stage (16 um, 1.2 mA), a middle
stage (16 um, 0.95 mA) and a driver (24 um, 1.4 mA), and the pair tails
grow from 4.45 to 4.9 mA. At tt the stages gain 1.70, 1.28 and 1.51, the
pair gates get 0.14 V, and the block bench gives -10.5 dBm (-14.4 dBm at
ss_1p14V_105C). The lock bench gives -9.6 dBm at tt, 3.0 dB more than with
two stages, for 2.4 mA more in the selector. Self-biased inverter stages and
a PMOS first stage were tried on the way and dropped
(chain_inverter_limiter.rst, chain_pmos_first_stage.rst).

Not fixed. Every stage still works into the 1 kohm gate bias of the next,
its own load and about 40 fF, so none gains more than about 1.7 on a
milliampere, and the output node (30 ohm with the 50 ohm load) would cap a
fully switched pair at -7.6 dBm at tt anyway. Reaching -6 dBm at every
corner needs more limiter gain and a different output node (doc/chain.rst,
Output power is not met).

Larger gate-bias resistors (3 kohm) lift every stage's gain and gave
2.4 dB at tt on the block bench, but they tie the output phase to the slow
gate-bias taps, so they are not in the schematic
(chain_gate_bias_load.rst).
