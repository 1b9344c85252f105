Level chain: buffer, polyphase filter and selector
===================================================

The chain takes the tank voltage, turns it into I and Q, and adds them with
the signs that the quadrant code selects. It is three xschem leaf cells
(``buffer``, ``polyphase``, ``selector``) with the ports of the top level.
A cascoded limiting buffer drives a two-stage RC polyphase filter at 400 ohm.
Each path of the selector (I and Q, identical) has four NMOS polarity
switches at the filter's vss level, a two-stage limiter (a small first stage
and a driver), and an output pair. The two output pairs share their loads
and drive out_p and out_n through 5.8 pF DC blocks.

This cut does not reach the output power row. It gives -12.7 dBm at
tt on the lock bench where the specification asks for -6 dBm, because the
limiter stages do not limit (`Output power is not met`_).

Every figure below comes from the schematic netlists. Block figures are from
``benches/blocks/chain.sp``, ``chain_enable.sp`` or ``chain_noise.sp`` run
through ``tclsh benches/blocks/run.tcl DECK CORNER``, and whole-circuit
figures from ``signoff sim signoff/phase_shifter.toml lock --corner CORNER
--samples 0`` with PDK_ROOT on the kit overlay. Scratch runs are marked.

Buffer
------

The tank drives a cascoded NMOS pair through 0.25 pF on each side, so about
0.36 V of the 0.45 V tank swing reaches each gate and the 3.4 mA tail is
steered fully from side to side. The cascode gates sit at vdd. The cascode
keeps the selector off the tank (the tank load changes by less than 0.01 fF
over the four codes), which some codes need in order to start. The loads are
200 ohm of rppd with no bleed, because the filter's input of about 140 ohm
sets the level anyway and a bleed would only add capacitance.

The pair's gates are biased from vbg through 2.5 kohm (0.8 ns with the
coupling capacitor). vbg is a tap 1.6 kohm above the tail diode, fed from a
local PMOS mirror, and the PMOS diode is fed by two bias_n sink units.
C3 and C4 hold the tank load at the first cut's 105 fF a side so that the
oscillator's tuning stays centred (doc/failures/chain_tank_load.rst).

========  ==================================  ====================================
device    size                                purpose
========  ==================================  ====================================
C1, C2    cap_cmim 12.9 x 12.9 um (0.25 pF)   tank coupling
C3, C4    cap_cmim 6.1 x 6.1 um (55 fF)       tank trim
R1, R2    rppd 0.5 / 4.55 um (2.5 kohm)       gate bias from vbg
M1, M2    40 / 0.13 um, 8 fingers             pair
M3, M4    80 / 0.13 um, 16 fingers            cascodes, gates at vdd
R3, R4    rppd 4 / 2.82 um (200 ohm)          loads
M5        440 / 0.13 um, 110 fingers          tail, 3.4 mA, 18:1 from M7
M7        24 / 0.13 um, 6 fingers             tail diode, 0.25 mA
Rtntb     rppd 1 / 5.89 um (1.6 kohm)         vbg above the tail diode
M6        2 x 1 / 0.5 um sink units           reference, 100 uA
M8, M10   PMOS 40 and 108 / 0.25 um           local mirror, 2.7:1 into vbg
========  ==================================  ====================================

Polyphase filter
----------------

The buffer outputs are AC coupled through 1.5 pF, and 1 kohm holds the filter
at vss (1.5 ns, and the filter needs no bias after enable). The switches
behind it therefore sit at vss with a full gate drive. Each buffer output
feeds two first-stage branches, so it sees R/(2 sqrt 2), about 140 ohm,
before the selector loads the filter.

=====  ==============  ================  =========================
stage  R (rppd)        C (cap_cmim)      pole
=====  ==============  ================  =========================
1      400 ohm         75 fF (7.1 um)    5.3 GHz
2      400 ohm         58 fF (6.2 um)    6.9 GHz, before the load
=====  ==============  ================  =========================

The second stage carries the switches (6 um each), the first stage's input
through 0.3 pF and its 1 kohm gate bias, and 15 fF of wire. Q leads I by
89.6 degrees at tt, and the selector relies on that sign.

Selector
--------

Each filter output feeds two NMOS switches. A switch is on when its drive
is at vdd, and its source and drain sit at vss, so it keeps at least 0.55 V
of overdrive over the whole swing at every corner. Behind the switches the
signal goes through three AC-coupled stages:

- The first stage is a 16 um pair on a 1.2 mA tail, behind 0.3 pF. Its
  gate shows the filter about 27 fF through the coupling capacitor. Its loads
  are 2 kohm, and 28 um PMOS bleeds carry most of their DC.
- The driver is a 16 um pair on a 1.7 mA tail behind 0.5 pF, with 1 kohm
  loads and 36 um bleeds.
- The output pair is 40 um on a 4.5 mA tail behind 0.8 pF. The I and Q
  pairs share the 250 ohm loads, and 176 um short-channel bleeds carry
  2.9 mA of each drain's 4.5 mA, which puts the drains at 0.82 V at tt.

Every gate is biased through 1 kohm of rppd from a tap (vb1, vb2, vb3), so
each gate-bias RC is 0.33 to 0.9 ns. Each stage inverts, so the pair gates
follow the switch outputs and the first cut's code table still holds.

The tails mirror one tail diode (20 x 4 um at 0.13 um), fed with 0.65 mA from
a local PMOS mirror whose diode takes 200 uA from four bias_n sink units.
Each tail is at most 8.9:1 of the diode, and all six together 29:1. The gate
taps are a separate leg: 0.22 mA from the same PMOS mirror runs down a rppd
divider into a replica of the tail diode, so that each tap sits a fixed
shift above the tails' gate voltage. Two small devices park the taps at vdd
while enable is low (Mtp pulls up, Mts opens the leg). The coupling
capacitors then hold little charge that must change after enable, because
both of their sides start near vdd.

=================  ================================  =========================================
device             size                              purpose
=================  ================================  =========================================
M1 to M8           6 / 0.13 um, 2 fingers            polarity switches
Rs (4)             rppd 0.5 / 19 um (10 kohm)        hold the switch side at vss
Ca (4)             cap_cmim 14.1 um (0.3 pF)         coupling to the first stage
Ra, Rb, Rg (12)    rppd 1 / 3.58 um (1 kohm)         gate bias from vb1, vb2, vb3
Mf (4)             16 / 0.13 um, 4 fingers           first stage
Mt1i, Mt1q         200 / 0.13 um, 50 fingers         first-stage tails, 1.2 mA
Ru (4)             rppd 0.5 / 3.58 um (2 kohm)       first-stage loads
Mbu (4)            PMOS 28 / 0.13 um                 first-stage bleeds
Cb (4)             cap_cmim 18.3 um (0.5 pF)         coupling to the driver
Md (4)             16 / 0.13 um, 4 fingers           driver
Mt2i, Mt2q         256 / 0.13 um, 64 fingers         driver tails, 1.7 mA
Rv (4)             rppd 1 / 3.58 um (1 kohm)         driver loads
Mbv (4)            PMOS 36 / 0.13 um                 driver bleeds
Cg (4)             cap_cmim 23.1 um (0.8 pF)         coupling to the pair
Mp (4)             40 / 0.13 um, 8 fingers           I and Q output pairs
Mt3i, Mt3q         712 / 0.13 um, 178 fingers        pair tails, 4.5 mA
Rlp, Rln           rppd 12 / 11.28 um (250 ohm)      shared loads
Mblp, Mbln         PMOS 176 / 0.13 um, 44 fingers    output bleeds
Cop, Con           cap_cmim 62.2 um (5.8 pF)         DC blocks to out_p and out_n
Mbld, Mbls         PMOS 10 um diode, 4 sink units    bleed reference, 200 uA
Mrs, Mrd           4 sink units, PMOS 80 / 0.25 um   local reference, 200 uA
Mrf, Mtd           PMOS 248 / 0.25 um, 80 / 0.13 um  tail diode and its 0.65 mA feed
Mrg                PMOS 100 / 0.25 um                tap leg, 0.22 mA
Rt (3), Mtr        rppd taps, 32 / 0.13 um replica   vb2, vb3, vb1 above the replica
Mts, Mtp           20 / 0.13 um, PMOS 0.3 / 4 um     tap leg off and parked while disabled
=================  ================================  =========================================

The code table, with the output phase of each code on the lock bench at tt
and the low Vtune end:

=======  =========  ==========  =========  ==================
code     I pair     Q pair      step q     out_p phase, deg
=======  =========  ==========  =========  ==================
11       straight   straight    +45        -36.2
01       crossed    straight    +135       54.0
00       crossed    crossed     -135       143.3
10       straight   crossed     -45        -125.9
=======  =========  ==========  =========  ==================

The quadrant steps in the order 11, 01, 00, 10 are +90 degrees within
0.6 degrees on the block bench at every corner, and the lock bench's largest
step error is 0.3 to 0.9 degrees.

Levels
------

Peak values on one side, code 11, from ``chain.sp`` at each corner. The
tank stand-in swings at half the lower of the two differential tank levels
that the lock bench printed for code 11 at that corner (run
``lock_v6_CORNER`` below): 0.454 V at tt, 0.409 V at ss_1p14V_m40C, 0.415 V
at ss_1p14V_105C and 0.480 V at ff_1p26V_m40C. The plan's targets are in the
last two columns.

============================  =====  =============  =============  =============  ==========  ==========
node, V peak                  tt     ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C  target tt   target ss
============================  =====  =============  =============  =============  ==========  ==========
tank                          0.453  0.408     0.414          0.479          0.45        0.40
buffer gate                   0.367  0.336       0.342          0.378
buffer output                 0.174  0.139       0.148          0.198          0.20        0.18
filter output (I)             0.067  0.054       0.058          0.074          0.09        0.08
first-stage gate              0.053  0.043       0.045          0.058
first-stage output            0.083  0.068       0.064          0.100          0.18        0.16
driver gate                   0.078  0.065       0.061          0.094
pair gate (I)                 0.097  0.080       0.068          0.124          0.25        0.22
pair gate (Q)                 0.092  0.077       0.065          0.117
selector drain                0.065  0.053       0.040          0.089
out_p, dBm, worst code        -13.8  -15.6       -18.0          -11.1          -4.5        -5.5
spread over codes, dB         0.02   0.06       0.07           0.27           1.0         1.0
output node with 50 ohm, ohm  30.9   31.2        31.7           30.2
buffer and selector, mA       19.9   16.8        18.1           22.2
============================  =====  =============  =============  =============  ==========  ==========

The output node presents 45 - j48 ohm at tt without the load (small-signal,
operating point, code 11), so 31 ohm with the 50 ohm load. The filter's Q
leads I by 89.6 degrees at tt and the tank's load is 105.1 fF and 2.77 kohm
a side, which changes by less than 0.01 fF over the four codes.

Block bench against the lock bench
----------------------------------

==============  ================  =================  ======================
corner          chain.sp, dBm     lock bench, dBm    chain current, mA
==============  ================  =================  ======================
tt_1p20V_27C    -13.81            -12.68             19.9 (21.3 with bias)
ss_1p14V_105C   -18.02            -18.75             18.1 (17.3 with bias)
==============  ================  =================  ======================

The block bench takes its bias from ideal 50 uA units. With the real bias
block (``chain_enable.sp``, final values after 40 ns) the chain draws 21.3 mA
at tt and gives -12.77 dBm, within 0.1 dB of the lock bench. At
ss_1p14V_105C the bias block gives less than the ideal units, and the chain
with it gives -18.70 dBm, again within 0.1 dB of the lock bench. Most of the
difference between the two benches is therefore the unit current of bias_n,
not the tank level. At ff_1p26V_m40C the difference is larger (-11.1 dBm on
the block bench, -8.8 dBm on the lock bench, 43.7 mW), because the bias
block's units run well above 50 uA there.

Whole circuit
-------------

The lock bench, nominal, schematic, each corner run by
``signoff sim signoff/phase_shifter.toml lock --corner CORNER --samples 0
--out build/signoff/lock_v6_CORNER`` on the final netlists:

==============  ======  =========  =========  ========  =========  =====================
corner          locked  pout_min   spread     power     span       tank, V diff (low, high)
==============  ======  =========  =========  ========  =========  =====================
tt_1p20V_27C    8       -12.68     0.14       34.39     112.3      0.942, 0.908
ss_1p14V_m40C   8       -15.09     0.29       27.56     136.8      0.919, 0.818
ss_1p14V_105C   8       -18.75     0.32       26.68     134.9      0.892, 0.829
ff_1p26V_m40C   8       -8.78      0.24       43.65     102.0      0.960, 0.997
==============  ======  =========  =========  ========  =========  =====================

Power is in mW, the span in degrees and pout in dBm. Two mismatch samples at tt (``--samples 2``,
run ``lock_v6_tt_samples``) give 8 locked states each, pout_min -13.26 and
-13.54 dBm, spreads of 0.19 and 0.27 dB, 33.65 and 33.43 mW and spans of
112.1 and 120.5 degrees. The other two samples and the other corners'
samples were not run.

Headroom
--------

Each margin is the least of Vds - vdss over the four code windows of
``chain.sp``, where vdss is the saturation voltage that the kit's PSP model
reports in its operating point (``@n.xsel.xmt3i.nsg13_lv_nmos[vdss]``, saved
over the transient, so it follows the swing). PMOS values are magnitudes.
Mirror outputs (tails, feeds, sink units) need 50 mV.

========================  ======  =============  =============  =============
margin, V                 tt      ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C
========================  ======  =============  =============  =============
buffer pair M1            -0.26   -0.27       -0.27          -0.23
buffer cascode M3         -0.06   0.094       -0.02          -0.10
buffer tail M5            0.098   0.108       0.068          0.115
buffer sink units M6      0.375   0.297       0.239          0.507
buffer feed M10           0.115   0.036      0.009          0.223
first stage Mfip          0.32    0.37       0.33           0.32
first-stage tail Mt1i     0.062   0.066       0.037          0.075
driver Mdip               0.25    0.30       0.25           0.24
driver tail Mt2i          0.139   0.134       0.105          0.156
output pair Mpip          0.18    0.24       0.20           0.16
pair tail Mt3i            0.109   0.110       0.077          0.123
output bleed Mblp         0.084   0.094       0.066          0.108
tail-diode feed Mrf       0.53    0.41       0.43           0.62
tap feed Mrg              0.029   -0.024       -0.054         0.124
reference sinks Mrs       0.375   0.297       0.239          0.507
bleed sinks Mbls          0.225   0.135       0.061          0.373
========================  ======  =============  =============  =============

The switches keep at least 0.55 V of overdrive over the whole swing at
ss_1p14V_m40C (vdd less the highest switch terminal less Vth), and the phase lag across the
switch puts its pole at 36 GHz there.

Three rows miss. The buffer pair is in triode at the peak of its 0.37 V gate
swing, as a switching pair must be at this supply, and its cascode goes into
triode by 20 to 100 mV at the trough of the output at tt, ss_1p14V_105C and
ff_1p26V_m40C, because the cascode's
gate is at vdd. The tap feed Mrg runs into triode at the slow corners,
because the top tap (vb2) has to sit about 1.0 V above vss to keep the driver
tails out of triode, which leaves 0.14 V for a PMOS whose vdss is 0.13 to
0.19 V. Its current then falls with the supply, and with it the gate biases.
The first-stage tail has only 37 mV at ss_1p14V_105C, and the buffer feed
9 mV there and 36 mV at ss_1p14V_m40C.

Settling from enable
--------------------

``chain_enable.sp`` runs the real bias block, enables it at 2 ns with the
tank already swinging at the typical level, and reports when each bias node
(mean over a period) last left a 2% band of its final value, and when out_p
last left 2% in amplitude and 2 degrees in phase, all counted from enable.

====================  ======  =============  =============
settled after, ns     tt      ss_1p14V_m40C  ss_1p14V_105C
====================  ======  =============  =============
bias_n                1.36    1.00           1.00
buffer tail diode     5.50    5.83           6.52
buffer vbg            7.57    8.24           8.93
buffer gates          8.61    9.45           10.14
selector tail diode   4.99    5.48           5.66
bleed gate pbl        5.33    3.59           5.66
taps vb1, vb2, vb3    22.4    23.1           21.7
pair gates            23.6    25.0           22.9
out_p phase (2 deg)   8.61    10.66          10.31
out_p amplitude (2%)  25.2    23.4           30.1
====================  ======  =============  =============

The mirrors are up within about 5 to 6 ns, and the output phase is within
2 degrees 9 to 11 ns after enable, but the gate-bias taps miss the plan's
3 ns by far. The coupling capacitors hold little charge that must change,
because the taps are parked at vdd while enable is low. What is left is a
slow tail in which the limiter outputs (ui, vi) keep falling by about 50 mV
between 10 and 40 ns as the tail currents rise, and pull the gates a few mV
below their taps through the couplings (doc/failures/chain_bias_settling.rst).
With enable low the chain draws 7.9 uA at tt.

Supply current
--------------

On the block bench at tt the buffer draws 4.0 mA (tail 3.38 mA) and the
selector 15.9 mA: tails of 1.18, 1.66 and 4.45 mA in each path, 0.65 mA into
the tail diode, 0.22 mA in the tap leg, 0.2 mA each in the reference and the
bleed reference. With the bias block's units the same chain draws 21.3 mA.
The whole circuit draws 34.39 mW at tt on the lock bench. The plan gives the
chain 21.1 mA for its tails plus its mirror legs, and the first and second
limiter stages a split of 0.8 and 2.4 mA. This cut spends about 18 mA on
tails, moves current from the driver to the first stage
(doc/failures/chain_limiter_gain.rst) and cuts the pair tails to 4.5 mA to
stay inside 34.5 mW.

Noise
-----

``chain_noise.sp`` first checks that rppd makes thermal noise in .noise (two
1 kohm rppd give 0.994 of 4kTR at their tap). At the bias point with code 11
the output noise at out_p, 10 MHz above 5.8 GHz, is 3.48 nV/sqrt(Hz)
(-156.2 dBm/Hz). Against the block bench's carrier of -13.8 dBm that is a
floor of -145.4 dBc/Hz at tt. The sign-off noise bench (``signoff sim
signoff/phase_shifter.toml noise --corner tt_1p20V_27C``) gives -146.0 dBc/Hz
at -12.7 dBm, against a limit of -145. The limiters run linear, so the
small-signal estimate holds better than it did for the first cut.

Output power is not met
-----------------------

The lock bench gives -12.7 dBm at tt, -15.1 dBm at ss_1p14V_m40C, -18.8 dBm
at ss_1p14V_105C and -8.8 dBm at ff_1p26V_m40C, against -6 dBm at every
corner (and the plan's -4.5 and -5.5 dBm). The pair gates get 0.10 V at tt
and 0.07 V at ss_1p14V_105C, against 0.25 and 0.22 V. Both limiter stages
stay linear: each has a gain of only 1.3 to 1.6 at 5.8 GHz, because its gm
works into its own output capacitance, the next stage's gate and the 1 kohm
gate bias. The filter also delivers less than planned (0.067 V, not
0.09 V), because the 1 kohm gate bias and the switches load its 400 ohm
outputs. doc/failures/chain_level.rst and doc/failures/chain_limiter_gain.rst
give the figures. Closing the row needs about 6 dB more gain before the
pairs at tt and 12 dB at ss_1p14V_105C, which is a change of the plan (a third
stage, a gate bias above 1 kohm, or more current).

Not run
-------

Mismatch samples at the other three corners, the sign-off settle, range and
startup benches with this chain, and chain_enable at ff_1p26V_m40C have not
been run. The cap_cmim model carries no bottom-plate capacitance, so the
0.3 to 0.8 pF couplings will load the limiter outputs more once drawn.
