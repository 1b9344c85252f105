Gate-bias taps of the selector settle slowly after enable
=========================================================

In the first version of the new selector one PMOS feed drove a rppd divider
whose taps (vb1, vb2, vb3) biased the limiter and pair gates and whose bottom
was the tail diode itself. After enable the twelve AC-coupled gates had to
take about 6.7 pC through the taps, because the gates started at vss and the
limiter outputs at vdd. That charge came out of the 0.7 mA feed, so the tail
diode itself took 16.9 ns to settle, the taps 25 ns and the output phase
21 ns (``chain_enable.sp``, tt, scratch runs before the fix).

Cause: the coupling capacitors (0.3 to 0.8 pF, twelve of them) must change
their charge by up to 1.2 V after enable, and the only source of that charge
was a mirror leg of well under a milliampere.

A level-triggered pull-up on the top tap (a sense inverter on vb1 and a
PMOS switch) was tried next. It charged the taps by 7 ns, but the taps then
crawled as before, and it was dropped.

Fix, in part: the tail diode has its own feed and settles in 5 to 5.7 ns.
The taps are a separate leg into a replica of the tail diode, which is
opened (Mts) while enable is low, and a weak PMOS (Mtp) parks the taps at
vdd (the resistor at the top of the leg, Rtu, now does this and Mtp is
gone). Both sides of every coupling capacitor then start near vdd, and the
output phase settles within 2 degrees 8.6 to 10.7 ns after enable at tt and
at both slow corners.

Not fixed: the taps still take 22 to 23 ns to come within 2% of their final
level. Between 10 and 40 ns the limiter outputs fall by about 50 mV as the
tail currents creep up, and pull the gates a few mV below their taps through
the couplings, which the 0.22 mA tap leg makes up slowly. Longer tails
(0.25 um, scratch run) did not change it. The architecture's 3 ns for the
chain's bias is therefore missed for the gate biases, though not for the
mirrors, and the whole-circuit settle bench has not been run with this
chain.

With the third limiter stage the taps feed sixteen gates and take 28 to 29 ns
(``chain_enable.sp`` at tt and both slow corners), while the output phase is
within 2 degrees after 5.5 to 6.9 ns. Three scratch runs at tt show where the
time goes:

- With both taps held by ideal sources at their operating level through
  enable, the first-stage gate and output settle within about 10 ns, as
  fast as the tail diode. The taps alone are slow.
- The taps, parked at vdd, are pulled 0.13 V below their level when the
  limiter outputs fall after enable and drag the gates down through the
  couplings, and crawl back (vbl from 0.78 V at 10 ns to 0.88 V at 39 ns,
  against 0.91 V). An AC probe on vbl, with a 0.55 mA tap leg and 0.3 and 0.6 pF couplings, showed
  740 ohm with a pole at 20 MHz, which is about 11 pF, because the limiter
  outputs fall as the gates rise and so double the couplings' effect.
  That variant cost 0.33 mA and 0.5 dB and still took 23 ns, so it was
  dropped.
- Replacing the divider's lower resistor by a diode-connected NMOS lowers
  the tap's resistance but not its recovery, which is set by the tap leg's
  current, and at ss_1p14V_m40C it raised vbl by 0.14 V and put the driver
  in triode.

Not fixed. A tap that meets the 3 ns needs either a driver with much more
pull-up than the 0.22 mA leg (a buffer amplifier, with its own stability
row) or limiter outputs that do not step at enable, and neither is built.


Later trials on the same taps, each with ``chain_enable.sp`` at tt (tank at
0.49 V a side on 1.081 V):

- Couplings halved (0.3 and 0.33 pF) behind 3 kohm gate biases, so that
  each gate-bias RC is under 1 ns: the taps still took 28.4 ns.
- The tap leg fed from vdd through about 750 ohm of rppd instead of the PMOS
  source: 25.2 ns, because the leg's pull-up conductance is only that of
  the resistor.

A trace of vbl explains the time. The taps are parked at vdd, fall to
0.83 V by 10 ns as the limiter outputs drop at enable and drag the gates
down through the couplings, and then recover with a time constant of
about 12 ns. The tap sees about 0.6 kohm, and through the sixteen gate
resistors it sees the couplings, about 20 pF once the limiter outputs
fall as their gates rise (the tails, at 0.13 um, have little output
resistance). No leg of a few tenths of a milliampere can charge that in
3 ns.

The charge would not need to move at all if the coupling capacitors held
the same voltage disabled and enabled. Disabled, both sides sit at vdd.
Enabled, a coupling holds the drain's level less the tap's. Every stage
whose load drops vdd less the tap (0.22 to 0.28 V) would therefore start
at its bias. At the present swings that leaves the bleeds too little
voltage, so it is a change of the stage design and was not tried.

The 3 kohm gate biases make it worse for the phase. With 1 kohm the output
phase settled within 2 degrees 5.5 ns after enable although the taps
crawled, because the linear chain's phase hardly depends on its bias. With
3 kohm the driver and pairs reach the edge of triode, their phase follows
the taps, and the output phase takes 23 to 24 ns. A code step also leaves a
slower phase tail (0.28 degrees between 2 and 7 ns after the step, against
0.15 degrees with 1 kohm).

The sign-off settle bench at ss_1p14V_105C
------------------------------------------

At ss_1p14V_105C the settle bench gave no time, because three states of
the low Vtune end drifted 1.03 to 1.09 deg over the last 5 ns of their
records (``signoff sim signoff/phase_shifter.toml settle --corner
ss_1p14V_105C --samples 0 -j 1``, schematic selector, extracted buffer and
filter). The slow taps were the first suspect, but they are not the main
cause. We reran the low end's code 11 state from that bench's own deck,
outside sign-off, with one bias held by an ideal source in a copy of the
netlist each time:

============================================  ============  ===============
run, ss_1p14V_105C, low Vtune end, code 11    drift, deg    within 5 deg
============================================  ============  ===============
as built                                      1.03          19.7 ns
selector taps held at 0.913 and 0.972 V       0.80          19.2 ns
injector gate bias held at 0.795 V            0.16          8.3 ns
============================================  ============  ===============

The drift is over the last 5 ns of the 34 ns record and the time counts
from enable, both measured as the bench measures them. The injector's
gate bias (gate_bias, fed through M9 and the M10 and M5 mirror into the
M6 and R3 replica) rises from 0.50 V at 10 ns to 0.78 V at 31 ns and is
still moving, and the injector's sources follow it, so the injection and
with it the locked phase creep. That is a gate-bias RC of several
nanoseconds that recharges after enable, and it is the one to fix first.
With it held, the real selector taps leave 0.16 deg of drift.

At ff_1p26V_m40C the same test on the low end's code 11 changes little
(within 5 deg after 16.6 ns as built, 15.6 ns with the injector's gate
bias held). There the phase closes on its final value as a plain
exponential of about 4 ns, which is the lock itself near the ends
(``ff_slow_lock.rst``), so the 16.7 ns there and the 15.2 ns at
ss_1p14V_m40C do not come from the selector either.

Tried on the taps in the same round, each with ``chain_enable.sp`` at
ss_1p14V_105C on a scratch copy of the selector netlist (the taps there
settle 27.4 ns after enable as built):

- A tap leg of twice the current (0.5 mA, every resistor half and the
  replica and Mts doubled) settled in 22.6 ns and costs about 0.3 mW,
  three times what the supply row leaves.
- Reservoir capacitors from the taps to vss (3.1 pF on vbl and 7.1 pF on
  vbp), sized so that the charge they give up while the taps fall from vdd
  to their level matches what the couplings take when the drains fall,
  gave 21.9 ns. Half as large again (4.7 and 10.8 pF) gave 8.2 ns with a
  17 mV dip, but that is about 10,000 um2 of MIM, and the balance follows
  the ratio of the drain drops to the tap drops, which moves with the
  corner.
- With Mts switched by ntb instead of bias_n, so that the leg opens with
  the tails, the taps settled 70 mV higher than before and still crawled.

None of these went into the schematic. With the injector's gate bias held,
the selector as built already settles in 8.3 ns at ss_1p14V_105C, so the
taps are not what keeps the settling row open. They still miss the 1 ns
that the architecture asks of a gate bias that recharges after enable.

The tap leg at 1.4 times its current
------------------------------------

Once the injector's gate bias held its level through enable
(``injector_gate_bias_settling.rst``), the settle bench at ff_1p26V_m40C
still gave no time: the high end's code 10 drifted 1.04 deg over the last
5 ns of its record (``signoff sim signoff/phase_shifter.toml settle --corner
ff_1p26V_m40C --samples 0 -j 1``, commit 55dbe71, drawn oscillator). A
trace of that state's record showed the taps 0.16 V below their level
10 ns after enable and still 3 mV low at 31 ns, while the injector's gate
bias, the buffer's vbg and the tail lines had settled.

Fix: the tap leg carries 1.4 times its current, about 0.35 mA. Rtu, Rta and
Rtb are 1.4 times wider at the same length, and the replica Mtr (44 um in
11 fingers) and the switch Mts (30 um in 6 fingers) grow with them, so the
taps keep their levels and their resistance falls by 1.4. The same bench
then settled every state at ff_1p26V_m40C in 13.1 ns, on a first version
with the resistors shortened instead of widened. That version would have
moved the drawn leg's devices onto the pbl line, so the drawn leg takes the
wider resistors. With them the settle bench gives 8.8 ns at tt, 10.8 ns at
ss_1p14V_m40C, 11.2 ns at ss_1p14V_105C and 14.8 ns at ff_1p26V_m40C, all
eight states at each (commit 55dbe71 with this change, schematic selector). The lock bench at tt gave 35.51 mW and 8 of 8 states
(``signoff sim ... lock --corner tt_1p20V_27C --samples 0 -j 1``). The
taps still take longer than the 1 ns that the architecture asks of a gate
bias that recharges after enable.
