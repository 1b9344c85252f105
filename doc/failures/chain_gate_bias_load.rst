Larger limiter gate biases gain power but tie the phase to the taps
===================================================================

Each limiter stage and output pair is biased through 1 kohm of rppd from
its tap. At 5.8 GHz a stage works into its own load, the next gate and that
gate's bias resistor, and the 1 kohm resistor is the largest conductance on
the node after the capacitance. So we tried 3 kohm (rppd 1 x 11 um) on all
sixteen gates, with the pair tails at 4.9 mA.

The block bench (``chain.sp`` through ``run.tcl``, schematic) then gave
stage gains of 2.0, 1.44 and 1.48 at tt, 0.20 V on the pair gates, and
2.4 dB more at tt and 3.0 dB more at ss_1p14V_105C. 5 kohm added only 0.1
and 0.35 dB. The lock bench gave -7.92 dBm at tt and -12.50 dBm at
ss_1p14V_105C with all eight states locked, at 37.65 mW.

The trouble is the phase. The driver and the pairs now reach the edge of
triode, so the output phase follows their bias. On ``chain_enable.sp`` at
tt it took 24.6 ns to come within 2 degrees, against 5.5 ns with 1 kohm,
because it tracks the taps (doc/failures/chain_bias_settling.rst). A code
step left a tail of 0.28 degrees between 2 and 7 ns after the step, against
0.15 degrees with 1 kohm. With the pair tails cut to 4.3 mA for the supply
row, the lock bench found only 7 of 8 states locked at tt and 6 of 8 at
ss_1p14V_105C, each loser drifting 1.07 to 1.52 degrees in the last 5 ns
of its 7 ns hold against the 1 degree of the criterion. 2 kohm on all gates,
or 3 kohm on the first and middle stages alone, still gave 21.5 to 23 ns
after enable.

Fix: not adopted. The gates stay at 1 kohm. The 3 kohm gates are worth
about 3 dB once the taps settle within a few nanoseconds of enable.
