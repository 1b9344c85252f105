Limiter gate biases took a third of every stage's gain
======================================================

Each limiter stage and output pair was biased through 1 kohm of rppd from
its tap. At 5.8 GHz a stage works into its own load, the next stage's gate
and that gate's bias resistor, and the 1 kohm resistor was the largest
conductance on the node after the capacitance. With three limiter stages
and the pair gates all loaded this way, the pair gates got 0.144 V at tt
and 0.101 V at ss_1p14V_105C, and the block bench gave -10.40 and
-14.36 dBm (``benches/blocks/chain.sp`` through ``run.tcl``, schematic,
tank at the lock bench's level).

Cause: the 1 kohm value was chosen to keep every gate-bias RC under 1 ns,
and it parallels a 1 to 1.5 kohm load.

Fix: every limiter and pair gate is biased through 3 kohm (rppd 1 x 11 um).
On the same bench the first, middle and driver stages then gain 2.0, 1.44
and 1.48 at tt, the pair gates get 0.20 V, and out_p rises by 2.4 dB at tt
and 3.0 dB at ss_1p14V_105C. 5 kohm gave only 0.1 and 0.35 dB more. The
gate-bias RC is now 0.9 ns behind the 0.3 pF couplings and 1.8 to 2.8 ns
behind the 0.6 and 0.94 pF ones. Halving the couplings to keep every RC
under 1 ns cost 0.6 dB and did not speed up the taps, so they were kept
(doc/failures/chain_bias_settling.rst).
