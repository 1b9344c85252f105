Level chain: buffer, polyphase filter and selector
===================================================

The chain takes the tank voltage, turns it into I and Q, and adds them with
the signs that the quadrant code selects. It is three xschem leaf cells
(``buffer``, ``polyphase``, ``selector``) with the ports of the top level.
A cascoded limiting buffer drives a two-stage RC polyphase filter at 400 ohm.
Each path of the selector (I and Q, identical) has four NMOS polarity
switches at the filter's vss level, a three-stage limiter (a small first
stage, a middle stage and a driver), and an output pair. The two output
pairs share their loads and drive out_p and out_n through 5.8 pF DC blocks.

This cut meets the supply row and keeps all eight states locked at tt and
at both slow corners, but it does not reach the output power row. The lock bench gives -10.7 dBm at tt
and -16.3 dBm at ss_1p14V_105C where the specification asks for -6 dBm
(`Output power is not met`_), and the whole circuit draws 35.24 mW at tt
against 36 mW. Every selector mirror output keeps at least 50 mV over the
model's vdss at every corner. The gate-bias taps still take about 27 ns to
settle after enable (`Settling from enable`_).

The figures below were taken before the oscillator's tail was cut to
2.4 mA, which lowered the tank level. On the merged circuit (run B in
``signoff/pending``: ``.ci/run`` on a clean clone of commit 41ef6f2) the
lock bench gives out_p of -10.9 dBm at tt, -13.5 at ss_1p14V_m40C, -17.2
at ss_1p14V_105C and -8.4 at ff_1p26V_m40C, with the tank at 0.34 to
0.40 V a side at tt, and the whole circuit draws 35.7 mW at tt. The block decks now drive the tank at the merged circuit's
level, at the Vtune end where it is lower.

Every figure below comes from the schematic netlists. Block figures are from
``benches/blocks/chain.sp``, ``chain_enable.sp`` or ``chain_noise.sp`` run
through ``tclsh benches/blocks/run.tcl DECK CORNER`` on commit e22d735's
selector, and whole-circuit figures from ``signoff sim
signoff/phase_shifter.toml BENCH --corner CORNER --samples 0 -j 1`` with
PDK_ROOT on the kit overlay. Scratch runs are marked and were made with
copies of the decks on modified netlists.

Buffer
------

The tank drives a cascoded NMOS pair through 0.39 pF on each side, which
passes about 0.77 of the tank swing to each gate, and the 3.7 mA tail is
steered from side to side (tt, scratch runs on the schematic: an operating
point of the whole circuit and a copy of ``buffer_alone.sp``). The pair is
80 um wide for a low Vgs, because its Vgs comes out of the headroom that
the tail and the vbg source share (doc/failures/buffer_hot_headroom.rst).
The cascode gates sit at vdd. The cascode keeps the selector off the tank
(the tank load changes by less than 0.01 fF over the four codes), which
some codes need in order to start. The loads are 200 ohm of rppd with no
bleed, because the filter's input of about 140 ohm sets the level anyway
and a bleed would only add capacitance.

The pair's gates are biased from vbg through 1.8 kohm (0.9 ns with the
coupling capacitor and the gate). vbg is a tap 1.4 kohm above the tail
diode, fed from a local PMOS mirror, and the PMOS diode is fed by two bias_n
sink units. C3 and C4 hold the tank load at the first cut's 105 fF a side
so that the oscillator's tuning stays centred
(doc/failures/chain_tank_load.rst). At ss_1p14V_105C the tail M5 keeps
78 mV over its vdss and the vbg source M10 97 mV on the headroom deck with
the drawn buffer (all four corners in doc/failures/buffer_hot_headroom.rst).

The larger coupling capacitors slow vbg after enable, because M10's 0.26 mA
charges them. In ``chain_enable.sp`` at tt vbg settles 9.1 ns after enable
and the pair's gates 10.3 ns, against 7.1 ns and 8.1 ns with the 40 um pair
(a scratch copy of the deck on the earlier buffer schematic). Both are still
well ahead of the selector's taps at about 27 ns.

The wider pair and the lower gate-bias resistance also load the tank more.
In a scratch copy of ``buffer_alone.sp`` at tt the buffer's input
conductance rises from 0.36 mS to 0.57 mS a side. On the lock bench at tt
(``signoff sim signoff/phase_shifter.toml lock --corner tt_1p20V_27C
--samples 0 -j 1``, drawn buffer and filter, commit db547d2 against
fea1c21) the tank at the low Vtune end falls from 0.809 V to 0.782 V
differential, while the least out_p rises from -10.89 dBm to -10.76 dBm and
the supply from 35.72 mW to 35.78 mW. The startup bench's small-signal
margin (``signoff sim signoff/phase_shifter.toml startup``, same commits)
falls from 1.69 to 1.64 at tt and from 1.44 to 1.38 at ss_1p14V_105C, and
all four codes still start.

========  ==================================  ====================================
device    size                                purpose
========  ==================================  ====================================
C1, C2    cap_cmim 16 x 16 um (0.39 pF)       tank coupling
C3, C4    cap_cmim 3.3 x 3.3 um (17 fF)       tank trim
R1, R2    rppd 0.5 / 3.3 um (1.8 kohm)        gate bias from vbg
M1, M2    80 / 0.13 um, 8 fingers of 10 um    pair
M3, M4    80 / 0.13 um, 16 fingers            cascodes, gates at vdd
R3, R4    rppd 4 / 2.82 um (200 ohm)          loads
M5        440 / 0.13 um, 110 fingers          tail, 3.7 mA, 18:1 from M7
M7        24 / 0.13 um, 6 fingers             tail diode, 0.25 mA
Rtntb     rppd 1 / 5.2 um (1.4 kohm)          vbg above the tail diode
M6        2 x 1 / 0.5 um sink units           reference, 100 uA
M8, M10   PMOS 40 and 104 / 0.18 um           local mirror, 2.6:1 into vbg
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
through 0.3 pF and its 1 kohm gate bias, and 15 fF of wire. Q is ahead of I by
89.6 degrees at tt, and the selector relies on that sign.

Selector
--------

Each filter output feeds two NMOS switches. A switch is on when its drive
is at vdd, and its source and drain sit at vss, so it keeps at least 0.55 V
of overdrive over the whole swing at every corner. Behind the switches the
signal goes through four AC-coupled stages, each a diff pair on a mirrored
tail:

- The first stage is a 16 um pair on a 1.26 mA tail, behind 0.3 pF. Its
  gate shows the filter about 27 fF through the coupling capacitor. Its
  loads are 1.5 kohm, and 16 um PMOS bleeds carry 0.29 mA of each drain's
  0.63 mA.
- The middle stage is a 16 um pair on 0.99 mA behind 0.6 pF, with the same
  loads and 8 um bleeds.
- The driver is a 24 um pair on 1.43 mA behind 0.6 pF, with 1 kohm loads and
  8 um bleeds (0.15 mA).
- The output pair is 40 um on a 4.19 mA tail behind 0.94 pF. The I and Q
  pairs share the 250 ohm loads, and 132 um short-channel bleeds carry
  2.33 mA of each drain's 4.19 mA.

The currents are the block bench's at tt. Every gate is biased through
1 kohm of rppd, the limiter gates from the tap vbl and the pair gates from
vbp, so each gate-bias RC is 0.33 to 0.94 ns. With the stage's drain
labelled on the side of the opposite gate, each stage passes its input's
sign on, so the pair gates follow the switch outputs.

The middle stage is a change of the plan, which has a two-stage limiter.
At 5.8 GHz each stage stays linear, and its gain is its gm against the
1 kohm gate bias of the next stage, its own load and the capacitance on its
drains, so no stage of about a milliampere gains more than 1.3 to 1.7
(doc/failures/chain_limiter_gain.rst). A 3 kohm gate bias gains about 3 dB
but ties the output phase to the slow taps, so it is not used
(doc/failures/chain_gate_bias_load.rst).

The tails mirror one tail diode (40 / 0.13 um), fed with 0.33 mA from a
local PMOS mirror whose diode takes 200 uA from four bias_n sink units.
Each tail is at most 16:1 of the diode. The gate taps are a separate leg:
about 0.35 mA from vdd through Rtu runs down a rppd divider (vbp, then vbl)
into a replica of the tail diode, so that each tap sits a fixed shift above
the tails' gate voltage. Mts opens the leg while enable is low, and Rtu then
parks both taps at vdd. Rtu replaces a PMOS mirror output that ran in
triode at the slow corners (doc/failures/chain_tap_leg.rst).

=================  ================================  =========================================
device             size                              purpose
=================  ================================  =========================================
M1 to M8           6 / 0.13 um, 2 fingers            polarity switches
Rs (4)             rppd 0.5 / 19 um (10 kohm)        hold the switch side at vss
Ca (4)             cap_cmim 14.1 um (0.3 pF)         coupling to the first stage
Ra, Rc, Rb (12)    rppd 1 / 3.58 um (1 kohm)         limiter gate bias from vbl
Rg (4)             rppd 1 / 3.58 um (1 kohm)         pair gate bias from vbp
Mf (4)             16 / 0.13 um, 4 fingers           first stage
Mt1i, Mt1q         200 / 0.13 um, 50 fingers         first-stage tails
Ru, Rw (8)         rppd 1 / 5.5 um (1.5 kohm)        first and middle-stage loads
Mbu (4)            PMOS 16 / 0.13 um                 first-stage bleeds
Cc (4)             cap_cmim 20 um (0.6 pF)           coupling to the middle stage
Mm (4)             16 / 0.13 um, 4 fingers           middle stage
Mtmi, Mtmq         152 / 0.13 um, 38 fingers         middle-stage tails
Mbw (4)            PMOS 8 / 0.13 um                  middle-stage bleeds
Cb (4)             cap_cmim 20 um (0.6 pF)           coupling to the driver
Md (4)             24 / 0.13 um, 8 fingers           driver (3 um fingers, for the layout's units)
Mt2i, Mt2q         220 / 0.13 um, 55 fingers         driver tails
Rv (4)             rppd 1 / 3.58 um (1 kohm)         driver loads
Mbv (4)            PMOS 8 / 0.13 um                  driver bleeds
Cg (4)             cap_cmim 25 um (0.94 pF)          coupling to the pair
Mp (4)             40 / 0.13 um, 8 fingers           I and Q output pairs
Mt3i, Mt3q         640 / 0.13 um, 160 fingers        pair tails
Rlp, Rln           rppd 12 / 11.28 um (250 ohm)      shared loads
Mblp, Mbln         PMOS 132 / 0.13 um, 33 fingers    output bleeds
Cop, Con           cap_cmim 62.2 um (5.8 pF)         DC blocks to out_p and out_n
Mbld, Mbls         PMOS 10 um diode, 4 sink units    bleed reference, 200 uA
Mrs, Mrd           4 sink units, PMOS 80 / 0.25 um   local reference, 200 uA
Mrf, Mtd           PMOS 124 / 0.25 um, 40 / 0.13 um  tail diode and its 0.33 mA feed
Rtu                rppd 1.4 / 2.5 um (about 540 ohm) tap leg from vdd, 0.35 mA
Rta, Rtb, Mtr      rppd 5.6 / 3.73 and 5.6 / 26.6,   vbp 63 mV above vbl, vbl about 0.45 V
                   44 / 0.13 um replica              above the replica
Mts                30 / 0.13 um                      opens the tap leg while disabled
=================  ================================  =========================================

The code table, with the output phase of each code on the lock bench at tt
and the low Vtune end (run ``sim_lock_a0_tt`` below):

=======  =========  ==========  =========  ==================
code     I pair     Q pair      step q     out_p phase, deg
=======  =========  ==========  =========  ==================
11       straight   straight    +45        -73.0
01       crossed    straight    +135       17.3
00       crossed    crossed     -135       107.3
10       straight   crossed     -45        -162.6
=======  =========  ==========  =========  ==================

The lock bench's largest quadrant step error is 0.36 degrees at tt and
0.43 degrees at ss_1p14V_105C.

Levels
------

Peak values on one side, code 11, from ``chain.sp`` at each corner. The
tank stand-in swings at half the differential tank level that the lock
bench printed for code 11 at the low Vtune end (0.98, 0.94, 0.86 and
1.11 V), and sits at the tank's DC level from an operating point of the
whole circuit at that corner (1.081, 1.032, 1.034 and 1.130 V, so near vdd
and not at the 0.8 V of the first cut). The lock bench's high Vtune end
runs a lower tank (0.81 V at tt, 0.70 V at ss_1p14V_105C), which is why
its worst code is lower than the block bench's. The plan's targets are in
the last two columns.

============================  =====  =============  =============  =============  ==========  ==========
node, V peak                  tt     ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C  target tt   target ss
============================  =====  =============  =============  =============  ==========  ==========
tank                          0.489  0.469          0.429          0.554          0.45        0.40
buffer gate                   0.397  0.388          0.355          0.439
buffer output                 0.177  0.142          0.150          0.203          0.20        0.18
filter output (I)             0.067  0.054          0.058          0.075          0.09        0.08
switch output                 0.058  0.047          0.049          0.067
first-stage gate              0.052  0.043          0.045          0.058
first-stage output            0.089  0.075          0.069          0.106          0.18        0.16
middle-stage gate             0.085  0.071          0.067          0.100
middle-stage output           0.109  0.093          0.079          0.133
driver gate                   0.102  0.087          0.075          0.123
driver output                 0.155  0.136          0.108          0.187
pair gate (I)                 0.145  0.128          0.102          0.173          0.25        0.22
pair gate (Q)                 0.138  0.123          0.098          0.165
selector drain                0.091  0.078          0.057          0.114
out_p, dBm, worst code        -11.0  -12.2          -14.9          -9.0           -4.5        -5.5
spread over codes, dB         0.06   0.06           0.07           0.17           1.0         1.0
out_p against out_n, dB       0.007  0.019          0.009          0.017
output node with 50 ohm, ohm  31.7   32.3           32.6           30.7
selector, mA                  16.9   13.8           14.9           19.5
buffer and selector, mA       20.9   17.1           18.4           24.1
============================  =====  =============  =============  =============  ==========  ==========

At tt the stages gain 1.71, 1.28 and 1.52, and each coupling passes 0.90
(switch to first gate) and 0.93 to 0.95 (the others). The filter delivers
0.067 V at tt against 0.09 V, because the switches and the 1 kohm gate bias
load its 400 ohm outputs. The selector configuration's balance row, run by
``signoff run signoff/selector.toml -j 2``, gave at most 0.020 dB over the
four corners on the schematics, and its planted DC-block fault raised it to
1.4 to 1.9 dB. The row now runs ``chain_drawn.sp`` on the drawn buffer,
filter and selector (``layout.rst``, Selector layout).

Whole circuit
-------------

The lock bench, nominal, schematic, run by ``signoff sim
signoff/phase_shifter.toml lock --corner CORNER --samples 0 -j 1 --out
build/sim_lock_a0_tt`` (``sim_lock_a0_cold``, ``sim_lock_a0_hot`` and
``sim_lock_a0_ff`` at the other corners):

==============  ======  =========  ======  ========  =====  =======  ==========================
corner          locked  pout_min   spread  power     span   overlap  tank, V diff (low, high)
==============  ======  =========  ======  ========  =====  =======  ==========================
tt_1p20V_27C    8       -10.68     0.30    35.24     122.7  32.5     0.982, 0.812
ss_1p14V_m40C   8       -12.04     0.26    27.27     112.6  22.3     0.939, 0.777
ss_1p14V_105C   8       -16.25     0.57    27.13     117.7  27.4     0.863, 0.696
ff_1p26V_m40C   4       -8.27      0.00    45.02                    1.114, 0.885
==============  ======  =========  ======  ========  =====  =======  ==========================

Power is in mW, the span and overlap in degrees and pout in dBm. Every
state drifts at most 0.52 degrees in the last 5 ns of its hold at tt and
0.15 degrees at ss_1p14V_105C. The merged three-stage chain gave -9.6 dBm
and 37.6 mW at tt on the same bench. The block bench gives 0.3 dB less than
the lock bench at tt and 1.3 dB more at ss_1p14V_105C, where the high Vtune
end's tank is 19% lower than the level the block bench is driven with.
At ff_1p26V_m40C the four states of the high Vtune end drift 1.66 to
2.87 degrees in their last 5 ns and count as unlocked, so the bench prints
no span or overlap there, and its pout figures cover the low end only. The
prediction staircase drifts as much before any code step (1.20 degrees at
+40 MHz, 2.91 at +80 MHz), as it does with the merged chain (1.27 and 3.07
degrees), but the merged chain still locks 7 of 8 states at ff, with its
code states at the high end drifting only 0.14 to 0.22 degrees
(``build/sim_lock_merged_ff``, scratch run with the merged selector
netlist). The resistor-fed tap sits at 1.07 V at ff, where the driver and
the pairs run 100 to 140 mV into triode, and the output phase then follows
the slowly settling taps after every code step. This is a regression of
the vtune_ends_locked row at ff (doc/failures/chain_tap_leg.rst).
The mismatch samples were not run.

Headroom
--------

Each margin is the least of Vds - vdss over the four code windows of
``chain.sp``, where vdss is the saturation voltage that the kit's PSP model
reports in its operating point, saved over the transient, so it follows the
swing. PMOS values are magnitudes. Mirror outputs (tails, bleeds, reference
legs) need 50 mV.

========================  ======  =============  =============  =============
margin, V                 tt      ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C
========================  ======  =============  =============  =============
first-stage tail Mt1i     0.110   0.080          0.056          0.164
middle-stage tail Mtmi    0.143   0.107          0.083          0.202
driver tail Mt2i          0.141   0.108          0.084          0.196
pair tail Mt3i            0.143   0.108          0.083          0.200
first-stage bleed Mbuip   0.189   0.167          0.145          0.250
middle bleed Mbwip        0.175   0.164          0.158          0.206
driver bleed Mbvip        0.170   0.159          0.173          0.189
output bleed Mblp         0.148   0.119          0.112          0.197
tail-diode feed Mrf       0.527   0.414          0.435          0.621
reference sinks Mrs       0.376   0.297          0.239          0.507
bleed sinks Mbls          0.225   0.135          0.061          0.373
first stage Mfip          0.053   0.184          0.109          -0.017
middle stage Mmip         0.019   0.143          0.065          -0.038
driver Mdip               -0.070  0.057          -0.004         -0.139
output pair Mpip          0.002   0.139          0.100          -0.099
========================  ======  =============  =============  =============

Every selector mirror output keeps at least 56 mV at every corner (the
merged chain had the tap feed Mrg at -6 and -33 mV at the slow corners).
The whole-circuit headroom deck (``signoff sim signoff/phase_shifter.toml
headroom --corner CORNER --samples 0 -j 1``), which takes the selector's
quiescent margins, gives a least selector margin of 106 mV at tt, 79 mV at
ss_1p14V_m40C, 64 mV at ss_1p14V_105C and 147 mV at ff_1p26V_m40C. The
signal devices are not mirror outputs. Because the taps now follow vdd,
the driver and the pairs run into triode at the peaks of their swings at tt
and ff_1p26V_m40C (by up to 139 mV at ff), which limits their gain there
but is not a headroom row. The buffer's own margins are in its section
(``failures/buffer_hot_headroom.rst``). The switches keep at least 0.55 V of overdrive over the
whole swing at ss_1p14V_m40C, and their pole is at 29 to 40 GHz.

Settling from enable
--------------------

``chain_enable.sp`` runs the real bias block, enables it at 2 ns with the
tank already swinging, and reports when each bias node (mean over a period)
last left a 2% band of its final value, and when out_p last left 2% in
amplitude and 2 degrees in phase, all counted from enable. The deck gives
the floating nodes of the disabled chain a 1e12 ohm shunt (rshunt), without
which its operating point does not converge at ss_1p14V_m40C.

====================  ======  =============  =============
settled after, ns     tt      ss_1p14V_m40C  ss_1p14V_105C
====================  ======  =============  =============
bias_n                1.36    1.00           1.00
buffer tail diode     5.50    5.83           6.52
buffer vbg            7.74    8.24           9.10
buffer gates          8.78    9.45           10.14
selector tail diode   7.74    8.24           8.59
bleed gate pbl        2.05    2.38           2.55
taps vbl, vbp         27.1    27.9           27.4
pair gates            26.9    27.7           27.0
out_p phase (2 deg)   18.3    7.0            6.7
out_p amplitude (2%)  28.6    23.9           24.1
====================  ======  =============  =============

The taps still miss the plan's 3 ns by far, and the amplitude follows them
(doc/failures/chain_bias_settling.rst). The taps are parked at vdd while
enable is low, are dragged down when the limiter outputs fall at enable,
and recover through about 0.6 kohm into some 20 pF of coupling network.
The tail diode now takes 7.7 to 8.6 ns, 2 ns more than on its old 0.65 mA
feed. At tt the output phase takes 18.3 ns against 5.5 ns in the merged
chain, because the resistor-fed tap sits higher and the phase follows it
(doc/failures/chain_tap_leg.rst). With enable low the chain draws 4.4 to
13.6 uA.

The whole circuit's settle bench gave no time at ss_1p14V_105C, but the
taps were not the main cause there. Rerun from that bench's own deck with
the taps held at their level, the low Vtune end's code 11 still drifted
0.80 deg in its last 5 ns (1.03 deg as built), while with the injector's
gate bias held it drifted 0.16 deg and came within 5 deg after 8.3 ns. The
injector's gate bias crept for over 20 ns after enable, until its replica
was fed from vdd (doc/failures/injector_gate_bias_settling.rst). The tap
leg now carries 0.35 mA, and in run E the whole circuit settles within
8.8 to 14.8 ns at every corner (doc/failures/chain_bias_settling.rst).

Supply current
--------------

On the block bench at tt the buffer draws 4.0 mA and the selector 16.9 mA:
tails of 1.26, 0.99, 1.43 and 4.19 mA in each path, 0.33 mA into the tail
diode, 0.24 mA in the tap leg (0.35 mA since run E), 0.2 mA each in the reference and the bleed
reference. With the bias block's units (``chain_enable.sp``) the selector
draws 17.8 mA, and the whole circuit draws 35.24 mW at tt on the lock bench.
Against the merged chain, the pair tails fell from 4.87 to 4.19 mA and the
tail diode's feed from 0.65 to 0.33 mA, while the higher taps raise every
short-channel tail by about 4%.

The pair tails trade directly against output power. On the block bench at
tt (scratch runs, 3 kohm gate biases), 5.08, 4.45 and 4.19 mA tails gave
-8.17, -8.52 and -8.85 dBm, so each milliampere of pair tail is worth only
about 0.8 dB, because the output node, not the drive, limits the swing.
The lock bench with 4.9 mA tails drew 37.65 mW at tt.

Noise
-----

``chain_noise.sp`` first checks that rppd makes thermal noise in .noise (two
1 kohm rppd give 0.994 of 4kTR at their tap). At the bias point with code 11
the output noise at out_p, 10 MHz above 5.8 GHz, is 4.92 nV/sqrt(Hz)
(-153.1 dBm/Hz). Against the block bench's carrier of -10.95 dBm that is a
floor of -145.2 dBc/Hz at tt, against a limit of -145. The sign-off noise
bench was not run with this chain.

Output power is not met
-----------------------

The lock bench gives -10.7 dBm at tt and -16.3 dBm at ss_1p14V_105C, and
the block bench -12.2 dBm at ss_1p14V_m40C and -9.0 dBm at ff_1p26V_m40C,
against -6 dBm at every corner (and the plan's -4.5 and -5.5 dBm). The pair
gates get 0.145 V at tt and 0.102 V at ss_1p14V_105C, against 0.25 and
0.22 V.

Two things are short. The limiter gains about 2.7 from the switch outputs to
the pair gates at tt, where about 4.3 is needed, because its stages stay
linear. The output node also caps what full switching can give: with
31.7 ohm at tt, both pairs fully switched on 4.19 mA tails give
(2/pi) x 4.19 mA x sqrt 2 = 3.8 mA, or -8.9 dBm. The node shows 49 - j50 ohm
at tt without the load (chain.sp, small-signal). A bleed carrying more of
the DC adds drain capacitance as fast as it removes load conductance, so
within the plan's topology the node stays near 30 ohm. What was tried in
this round, block bench, scratch runs, in dB. The first three rows are
against the merged chain, the others against the chain with 3 kohm gates.

==========================================================  =========  =============
change                                                      tt         ss_1p14V_105C
==========================================================  =========  =============
3 kohm gate biases                                          +2.4       +3.0
5 kohm gate biases                                          +2.5       +3.4
two stages instead of three, 3 kohm                         -0.1       +0.2
pair tails 12% wider                                        +0.15      +0.1
couplings halved so that every RC is under 1 ns             -0.6       -0.7
output loads 300 ohm, bleeds 200 um                         +0.1       +0.1
pair 56 or 28 um instead of 40 um                           -0.5, 0    -0.3, -0.3
driver loads 800 ohm                                        +0.1       0
==========================================================  =========  =============

The best of these, 3 kohm gates with 4.9 mA pair tails, gave -7.92 dBm at
tt and -12.50 dBm at ss_1p14V_105C on the lock bench at 37.65 mW, so even
it misses the row by 6.5 dB at the hot corner. -6 dBm at every corner needs
more gain ahead of the pairs than linear stages of a milliampere give, and a
pair current of about 5.7 mA at ss_1p14V_105C behind a 31 ohm node, which
the supply row does not allow at tt.

The drawn selector loses a further 7 dB. ``chain_drawn.sp`` is ``chain.sp``
without the probes inside the blocks, so that it also runs on extracted
netlists. Copies of it with chain.sp's estimated loads between the blocks,
run by ``tclsh benches/blocks/run.tcl`` at tt with the buffer and the filter
as schematics, give -11.44 dBm with the selector's schematic and -18.54 dBm
with the project's extracted netlist of the selector. With the extracted wiring
capacitors left out the same netlist gives -11.50 dBm, so the devices as
drawn are not the cause. The limiter stages gain 1.36, 1.06 and 1.21
instead of 1.70, 1.30 and 1.53, because each limiter output carries 19 to
27 fF of wiring and each coupling's bottom plate loads the next gate. Kept
alone, the capacitors to the tail nodes cost 1.0 dB, those from signal nets
to supplies and bias lines 3.9 dB, and those between signal nets 1.9 dB.
Moving the pairs' drain bars out from the source bar changed nothing
measurable. The layout is described in ``layout.rst``.

Not run
-------

The lock bench with mismatch, the sign-off settle, range, startup and noise benches, and chain_enable at
ff_1p26V_m40C have not been run with this chain.
