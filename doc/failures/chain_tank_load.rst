Lighter buffer moved the tank's tuning centre
=============================================

The leaner buffer (40 um pair behind 0.25 pF) loaded each tank side with
about 51 fF, where the first cut's buffer loaded it with 105 fF. The tank
then ran about 1% faster, the lock bench's trim put vcentre at 0.43 V at tt
instead of about 0.6 V, and at ss_1p14V_105C it put vcentre at 0.24 V. There
the prediction staircase could not reach 45 degrees of locked phase on the
low side before Vtune ran out, and the lock bench stopped with "k is not
determined" (lock bench, schematic, ss_1p14V_105C).

Cause: the oscillator's varactors and fixed capacitance were sized with the
first cut's buffer as part of the tank.

Fix: C3 and C4 in the buffer, 55 fF of cap_cmim from each tank side to vss,
bring the load back to 105 fF (chain.sp reads 105.1 fF at tt). When the
oscillator is next retuned, they can go and the oscillator's own fixed
capacitance can grow by the same amount.
