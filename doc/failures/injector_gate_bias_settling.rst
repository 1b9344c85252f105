Injector gate bias settles slowly after enable
==============================================

At ss_1p14V_105C the settle bench gave no time, because three states of the
low Vtune end still drifted 1.03 to 1.12 deg over the last 5 ns of their
34 ns records. The selector's taps were suspected first
(``chain_bias_settling.rst``), but with the injector's gate bias held by an
ideal source the same state drifted 0.16 deg and came within 5 deg of its
final phase 8.3 ns after enable, against 1.03 deg and 19.7 ns as built.
With the selector's taps held instead it still drifted 0.80 deg.

Cause: the gates of M1 and M2 are biased from gate_bias, a replica M6 on
2.3 kohm, through R1 and R2. Behind them hang C1 and C2 (0.8 pF each) and
the gates, about 1.8 pF in all, and the replica's output resistance is
about 3.5 kohm. The replica's 100 uA came from a local mirror of bias_n,
which is off while enable is low, so every enable had to charge gate_bias
from 0 V to 0.8 V with a time constant of about 7 ns. The injection, and
with it the locked phase, followed gate_bias for 30 ns.

``benches/blocks/injector_enable.sp`` (the injector with the bias block, an
ideal tank at the lock bench's level, the reference from 50 ohm) shows it,
as the time from enable until gate_bias stays within 5 mV of its final
level:

==============  ==================  ====================================
Corner          Mirror-fed replica  Replica fed from vdd through 3.3 kohm
==============  ==================  ====================================
tt_1p20V_27C    29.7 ns             5.2 ns
ss_1p14V_m40C   not run             6.3 ns
ss_1p14V_105C   32.0 ns             5.2 ns
ff_1p26V_m40C   not run             4.9 ns
==============  ==================  ====================================

A PMOS switch on enable that fed the replica from vdd while enable was low
was tried first. It held gate_bias near its level, but the mirror then
took over with a step of up to 40 mV, as the sinks turned on and pulled the
sources down through M1's gate capacitance, and gate_bias still needed
12.7 to 18.0 ns.

Fix: the replica is fed from vdd through R4 (rppd, about 3.3 kohm) whether
the circuit is enabled or not, and the mirror (M9, M10 and M5) is gone.
gate_bias never leaves its level, and only the sinks' step disturbs it by a
few millivolts. The current through the replica is the supply less
gate_bias over R4, so like the mirror's it follows the resistor corner, and
I times R3, which sets the sinks' drains, stays the same. The final
gate_bias is 0.829 V at tt, 0.837 V at ss_1p14V_m40C, 0.800 V at
ss_1p14V_105C and 0.855 V at ff_1p26V_m40C, within 5 mV of the
mirror-fed replica's except at ss_1p14V_m40C, where it is 32 mV lower. The
leg draws about 110 uA while enable is low. The mirror's own leg of about
120 uA from vdd is gone, so the enabled supply falls.
