Self-biased inverter limiters lose their gain at ss_1p14V_m40C
==============================================================

To get more gain per milliampere, each limiter stage was tried as a pair of
CMOS inverters (4/8 um, 8/16 um and 16/32 um, NMOS/PMOS), each biased at its
own trip point by a 5 kohm rppd from output to input and AC coupled to the
next. At tt a 10/20 um inverter gives 4.9 mS for 0.26 mA, about twice the
gm per current of a diff pair. The scratch chain of three such stages gave
-12.0 dBm at tt on the block bench for 12.8 mA, no better than the diff-pair
chain, because the tapered stages gained only 1.05, 1.12 and 2.0. At
ss_1p14V_m40C the same chain gave -36 dBm: the stages attenuated (0.42, 0.50
and 0.75).

Cause: a self-biased inverter has no current source, so its current follows
vdd - Vthn - abs(Vthp). At ss_1p14V_m40C the two thresholds are 0.50 and
0.52 V against 1.14 V, so the 10/20 um inverter falls from 0.26 mA to
0.05 mA and its gm from 4.9 to 1.9 mS. At ff_1p26V_m40C it draws 0.46 mA.
Sizing for the cold corner would triple the current at ff and still leave a
fourfold spread of gain. The stages' gate-drain capacitance, multiplied by
the inverter's own gain, also loads the stage before.

Fix: not adopted. The limiter stays a chain of NMOS diff pairs on mirrored
tails, now three stages (doc/chain.rst, Selector).
