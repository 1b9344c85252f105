The first chain could not reach the output power
=================================================

The first cut drove the selector pairs straight from the polyphase filter.
Its first version, with a small-signal buffer, reached only -20 dBm at tt.
The limiting buffer of its third version put 0.218 V on the filter input at
tt, the filter passed 0.079 V, and after the switches and the gate coupling
the pair gates saw 0.067 V (benches/blocks/chain.sp, schematic, third cut). The same selector driven
from ideal I and Q sources needed 0.19 V on its gates for -6 dBm at tt and
0.22 V at ss_1p14V_105C. The chain gave -14.2 dBm on the block bench and
-14.8 dBm on the lock bench at tt.

Cause: no gain between the filter and the pairs. A passive two-stage filter
loses a factor of two to three, the buffer cannot swing more than about
0.3 V at 1.14 V, and a single limiter stage cannot both load the filter
lightly and drive a 100 fF pair gate at 5.8 GHz. A stage wide enough for
the gm has a gate and drain capacitance that pulls its own pole to about
2.6 GHz and loads the filter to a pass ratio of about 0.24.

Fix: a tapered two-stage limiter in each selector path, behind the polarity
switches, every stage AC coupled with a 1 kohm gate bias, as described in
doc/chain.rst. The fix does not reach the level it was budgeted for. Both
limiter stages stay linear, because at 5.8 GHz each stage's gain is close to
gm over its own load capacitance (1.3 to 1.6 per stage), and the first
stage never sees enough input to switch fully. With the limiters the pair
gates get 0.097 V at tt, and the lock bench gives -12.7 dBm at tt and
-18.8 dBm at ss_1p14V_105C, 2.1 dB better than the first cut at tt for about
the same supply current. See doc/failures/chain_limiter_gain.rst for the
figures and what is left.
