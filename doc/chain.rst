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

This cut does not reach the output power row. It gives -9.6 dBm at tt on
the lock bench where the specification asks for -6 dBm, and the block bench
gives -14.4 dBm at ss_1p14V_105C (`Output power is not met`_). It also draws
3.1 mW more than the last cut, so the whole circuit misses the 36 mW supply
row at tt until the oscillator and injector come down to their budgets
(`Supply current`_).

Every figure below comes from the schematic netlists. Block figures are from
``benches/blocks/chain.sp``, ``chain_enable.sp`` or ``chain_noise.sp`` run
through ``tclsh benches/blocks/run.tcl DECK CORNER``, and whole-circuit
figures from ``signoff sim signoff/phase_shifter.toml BENCH --corner CORNER
--samples 0`` with PDK_ROOT on the kit overlay. Scratch runs are marked and
were made with copies of the decks on modified netlists.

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
signal goes through four AC-coupled stages, each a diff pair on a mirrored
tail:

- The first stage is a 16 um pair on a 1.2 mA tail, behind 0.3 pF. Its gate
  shows the filter about 27 fF through the coupling capacitor. Its loads
  are 1.5 kohm, and 16 um PMOS bleeds carry 0.28 mA of each drain's 0.6 mA.
- The middle stage is a 16 um pair on 0.95 mA behind 0.6 pF, with the same
  loads and 8 um bleeds.
- The driver is a 24 um pair on 1.4 mA behind 0.6 pF, with 1 kohm loads and
  12 um bleeds.
- The output pair is 40 um on a 4.9 mA tail behind 0.94 pF. The I and Q
  pairs share the 250 ohm loads, and 176 um short-channel bleeds carry
  3.1 mA of each drain's 4.9 mA.

Every gate is biased through 1 kohm of rppd, the limiter gates from the tap
vbl and the pair gates from vbp, so each gate-bias RC is 0.33 to 0.94 ns.
With the stage's drain labelled on the side of the opposite gate, each stage
passes its input's sign on, so the pair gates follow the switch outputs and
the code table below is the same as in the two-stage cut.

The middle stage is a change of the plan, which has a two-stage limiter.
At 5.8 GHz each stage stays linear, and its gain is its gm against the
1 kohm gate bias of the next stage, its own load and the capacitance on its
drains, so no stage of about a milliampere gains more than 1.3 to 1.7. Two
such stages leave the pair gates at 0.10 V at tt. The third stage, with
1 mA a path, and 10% more pair current bring 3.3 dB at tt. We looked at other ways to the same gain and dropped
them: self-biased CMOS inverters lose their gain at ss_1p14V_m40C
(doc/failures/chain_inverter_limiter.rst), and a PMOS first stage DC coupled
to the switches has a gain below one (doc/failures/chain_pmos_first_stage.rst).
Larger loads (2 and 1.5 kohm) with larger bleeds pushed the middle stage and
driver into triode already at tt and gave 0.2 dB less (scratch run).

The tails mirror one tail diode (20 x 4 um at 0.13 um), fed with 0.65 mA from
a local PMOS mirror whose diode takes 200 uA from four bias_n sink units.
Each tail is at most 10:1 of the diode. The gate taps are a separate leg:
0.22 mA from the same PMOS mirror runs down a rppd divider (vbp, then vbl)
into a replica of the tail diode, so that each tap sits a fixed shift above
the tails' gate voltage. Two small devices park the taps at vdd while enable
is low (Mtp pulls up, Mts opens the leg).

=================  ================================  =========================================
device             size                              purpose
=================  ================================  =========================================
M1 to M8           6 / 0.13 um, 2 fingers            polarity switches
Rs (4)             rppd 0.5 / 19 um (10 kohm)        hold the switch side at vss
Ca (4)             cap_cmim 14.1 um (0.3 pF)         coupling to the first stage
Ra, Rc, Rb (12)    rppd 1 / 3.58 um (1 kohm)         limiter gate bias from vbl
Rg (4)             rppd 1 / 3.58 um (1 kohm)         pair gate bias from vbp
Mf (4)             16 / 0.13 um, 4 fingers           first stage
Mt1i, Mt1q         200 / 0.13 um, 50 fingers         first-stage tails, 1.2 mA
Ru, Rw (8)         rppd 1 / 5.5 um (1.5 kohm)        first and middle-stage loads
Mbu (4)            PMOS 16 / 0.13 um                 first-stage bleeds, 0.28 mA
Cc (4)             cap_cmim 20 um (0.6 pF)           coupling to the middle stage
Mm (4)             16 / 0.13 um, 4 fingers           middle stage
Mtmi, Mtmq         152 / 0.13 um, 38 fingers         middle-stage tails, 0.95 mA
Mbw (4)            PMOS 8 / 0.13 um                  middle-stage bleeds, 0.14 mA
Cb (4)             cap_cmim 20 um (0.6 pF)           coupling to the driver
Md (4)             24 / 0.13 um, 6 fingers           driver
Mt2i, Mt2q         220 / 0.13 um, 55 fingers         driver tails, 1.4 mA
Rv (4)             rppd 1 / 3.58 um (1 kohm)         driver loads
Mbv (4)            PMOS 12 / 0.13 um                 driver bleeds, 0.21 mA
Cg (4)             cap_cmim 25 um (0.94 pF)          coupling to the pair
Mp (4)             40 / 0.13 um, 8 fingers           I and Q output pairs
Mt3i, Mt3q         800 / 0.13 um, 200 fingers        pair tails, 4.9 mA
Rlp, Rln           rppd 12 / 11.28 um (250 ohm)      shared loads
Mblp, Mbln         PMOS 176 / 0.13 um, 44 fingers    output bleeds, 3.1 mA
Cop, Con           cap_cmim 62.2 um (5.8 pF)         DC blocks to out_p and out_n
Mbld, Mbls         PMOS 10 um diode, 4 sink units    bleed reference, 200 uA
Mrs, Mrd           4 sink units, PMOS 80 / 0.25 um   local reference, 200 uA
Mrf, Mtd           PMOS 248 / 0.25 um, 80 / 0.13 um  tail diode and its 0.65 mA feed
Mrg                PMOS 100 / 0.25 um                tap leg, 0.22 mA
Rta, Rtb, Mtr      rppd 4 / 3.73 and 4 / 26.6 um,    vbp 58 mV above vbl, vbl 0.4 V above
                   32 / 0.13 um replica              the replica
Mts, Mtp           20 / 0.13 um, PMOS 0.3 / 4 um     tap leg off and parked while disabled
=================  ================================  =========================================

The code table, with the output phase of each code on the lock bench at tt
and the low Vtune end (run ``sim_lock_tt`` below):

=======  =========  ==========  =========  ==================
code     I pair     Q pair      step q     out_p phase, deg
=======  =========  ==========  =========  ==================
11       straight   straight    +45        -90.0
01       crossed    straight    +135       0.1
00       crossed    crossed     -135       90.1
10       straight   crossed     -45        -179.7
=======  =========  ==========  =========  ==================

The quadrant steps in the order 11, 01, 00, 10 are +90 degrees within
0.2 degrees on the block bench at every corner, and the lock bench's largest
step error at tt is 0.18 degrees.

Levels
------

Peak values on one side, code 11, from ``chain.sp`` at each corner with the
selector netlist of commit f89a418. The
tank stand-in swings at half the lower of the two differential tank levels
that the lock bench printed for code 11 at that corner in the two-stage cut:
0.454 V at tt, 0.409 V at ss_1p14V_m40C, 0.415 V at ss_1p14V_105C and
0.480 V at ff_1p26V_m40C. The new lock run at tt gives 0.42 to 0.45 V
(0.842 and 0.903 V differential). The plan's targets are in the last two
columns.

============================  =====  =============  =============  =============  ==========  ==========
node, V peak                  tt     ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C  target tt   target ss
============================  =====  =============  =============  =============  ==========  ==========
tank                          0.453  0.408          0.414          0.479          0.45        0.40
buffer gate                   0.367  0.336          0.342          0.378
buffer output                 0.174  0.139          0.148          0.198          0.20        0.18
filter output (I)             0.066  0.053          0.058          0.073          0.09        0.08
switch output                 0.058  0.047          0.049          0.065
first-stage gate              0.052  0.042          0.045          0.057
first-stage output            0.088  0.073          0.069          0.105          0.18        0.16
middle-stage gate             0.084  0.070          0.066          0.099
middle-stage output           0.108  0.092          0.079          0.133
driver gate                   0.101  0.087          0.075          0.123
driver output                 0.152  0.132          0.106          0.193
pair gate (I)                 0.142  0.125          0.100          0.178          0.25        0.22
pair gate (Q)                 0.136  0.120          0.097          0.169
selector drain                0.097  0.084          0.061          0.127
out_p, dBm, worst code        -10.5  -11.6          -14.4          -8.1           -4.5        -5.5
spread over codes, dB         0.07   0.05           0.06           0.20           1.0         1.0
out_p against out_n, dB       0.004  0.017          0.008          0.005
output node with 50 ohm, ohm  30.2   30.6           31.0           29.5
selector, mA                  18.3   15.8           16.8           20.4
buffer and selector, mA       22.3   19.0           20.3           24.9
============================  =====  =============  =============  =============  ==========  ==========

At tt the stages gain 1.70, 1.28 and 1.51, and each coupling passes 0.90
(switch to first gate) and 0.94 to 0.95 (the others). The two-stage cut gave
-13.8, -15.6, -18.0 and -11.1 dBm at the same corners, so the third stage
and the larger pair tails bring 3.3 to 4.0 dB. The filter still delivers
only 0.066 V at tt against 0.09 V, because the switches and the 1 kohm gate
bias load its 400 ohm outputs.

Block bench against the lock bench
----------------------------------

==============  ================  =================
corner          chain.sp, dBm     lock bench, dBm
==============  ================  =================
tt_1p20V_27C    -10.48            -9.63
==============  ================  =================

The block bench takes its bias from ideal 50 uA units. With the real bias
block (``chain_enable.sp``, final values after 40 ns) the chain gives
-9.65 dBm at tt and the selector draws 18.8 mA, within 0.1 dB of the lock
bench, as in the two-stage cut. The other corners were not run on the lock
bench with this chain.

Whole circuit
-------------

The lock bench at tt, nominal, schematic, run by ``signoff sim
signoff/phase_shifter.toml lock --corner tt_1p20V_27C --samples 0 -j 1 --out
build/sim_lock_tt`` with the selector netlist of commit f89a418:

==============  ======  =========  =========  ========  =========  =====================
corner          locked  pout_min   spread     power     span       tank, V diff (low, high)
==============  ======  =========  =========  ========  =========  =====================
tt_1p20V_27C    8       -9.63      0.19       37.49     142.5      0.903, 0.842
==============  ======  =========  =========  ========  =========  =====================

Power is in mW, the span in degrees and pout in dBm. The coverage is
52.5 degrees and the largest quadrant step error 0.18 degrees. The two-stage
cut gave -12.68 dBm and 34.39 mW on the same bench. Mismatch samples and the
other three corners were not run with this chain.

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
buffer pair M1            -0.26   -0.27          -0.27          -0.23
buffer cascode M3         -0.06   0.094          -0.02          -0.10
buffer tail M5            0.098   0.108          0.068          0.115
buffer sink units M6      0.375   0.297          0.239          0.507
buffer feed M10           0.115   0.036          0.009          0.223
first stage Mfip          0.12    0.17           0.10           0.13
first-stage tail Mt1i     0.080   0.089          0.059          0.092
middle stage Mmip         0.080   0.127          0.060          0.095
middle-stage tail Mtmi    0.112   0.116          0.086          0.130
driver Mdip               0.046   0.100          0.052          0.032
driver tail Mt2i          0.115   0.120          0.091          0.129
output pair Mpip          0.066   0.114          0.095          0.028
pair tail Mt3i            0.087   0.097          0.061          0.100
first-stage bleed Mbuip   0.162   0.176          0.148          0.192
middle bleed Mbwip        0.152   0.170          0.160          0.158
driver bleed Mbvip        0.091   0.112          0.114          0.084
output bleed Mblp         0.127   0.135          0.120          0.150
tail-diode feed Mrf       0.53    0.41           0.43           0.62
tap feed Mrg              0.059   -0.006         -0.033         0.156
reference sinks Mrs       0.375   0.297          0.239          0.507
bleed sinks Mbls          0.225   0.135          0.061          0.373
========================  ======  =============  =============  =============

The switches keep at least 0.55 V of overdrive over the whole swing at
ss_1p14V_m40C (vdd less the highest switch terminal less Vth), and the phase
lag across the switch puts its pole at 35 GHz there.

Every selector device stays in saturation at every corner. The tightest are
the output pair and the driver at ff_1p26V_m40C (28 and 32 mV), where the
swings are largest. Three rows of the buffer miss as before, because the
buffer is unchanged: its pair is in triode at the peak of its 0.37 V gate
swing, its cascode goes into triode by 20 to 100 mV at the trough of the
output, and its feed M10 has 9 mV at ss_1p14V_105C. The selector's tap feed
Mrg runs into triode by 6 and 33 mV at the slow corners, because vbp has to
sit about 1.0 V above vss to keep the tails out of triode, which leaves a
PMOS with a vdss of 0.13 to 0.19 V too little. Its current then falls with
the supply, and with it the gate biases.

Settling from enable
--------------------

``chain_enable.sp`` runs the real bias block, enables it at 2 ns with the
tank already swinging at the typical level, and reports when each bias node
(mean over a period) last left a 2% band of its final value, and when out_p
last left 2% in amplitude and 2 degrees in phase, all counted from enable.
The deck gives the floating nodes of the disabled chain a 1e12 ohm shunt
(rshunt), without which its operating point does not converge at
ss_1p14V_m40C.

====================  ======  =============  =============
settled after, ns     tt      ss_1p14V_m40C  ss_1p14V_105C
====================  ======  =============  =============
bias_n                1.36    1.00           1.00
buffer tail diode     5.50    5.83           6.52
buffer vbg            7.57    8.24           8.93
buffer gates          8.61    9.28           10.14
selector tail diode   5.67    6.17           6.35
bleed gate pbl        5.33    2.90           5.66
taps vbl, vbp         29.1    29.1           27.7
pair gates            29.3    29.3           27.9
out_p phase (2 deg)   5.50    6.86           6.86
out_p amplitude (2%)  26.5    30.0           31.7
====================  ======  =============  =============

The output phase is within 2 degrees 5.5 to 6.9 ns after enable (8.6 to
10.7 ns in the two-stage cut), but the gate-bias taps still miss the plan's
3 ns by far, and the amplitude follows them
(doc/failures/chain_bias_settling.rst). With enable low the chain draws 8 uA
at tt.

Supply current
--------------

On the block bench at tt the buffer draws 4.0 mA and the selector 18.3 mA:
tails of 1.21, 0.95, 1.38 and 4.87 mA in each path, 0.65 mA into the tail
diode, 0.22 mA in the tap leg, 0.2 mA each in the reference and the bleed
reference. With the bias block's units the selector draws 18.8 mA. That is
2.4 mA more than the two-stage cut (15.9 mA on the block bench), and the
whole circuit draws 37.49 mW at tt on the lock bench against 34.39 mW, over
the specification's 36 mW. The plan's budgets for the oscillator (3.5 mA) and
the injector (2.2 mA) free 2 to 3 mA, which covers it. Until they land, the
pair tails can go back to 712 um (4.45 mA): the selector then draws 17.4 mA
and loses 0.37 dB (-10.85 dBm on the block bench at tt, scratch run).

Noise
-----

``chain_noise.sp`` first checks that rppd makes thermal noise in .noise (two
1 kohm rppd give 0.994 of 4kTR at their tap). At the bias point with code 11
the output noise at out_p, 10 MHz above 5.8 GHz, is 5.18 nV/sqrt(Hz)
(-152.7 dBm/Hz). Against the block bench's carrier of -10.4 dBm that is a
floor of -145.3 dBc/Hz at tt. The sign-off noise bench (``signoff sim
signoff/phase_shifter.toml noise --corner tt_1p20V_27C -j 1 --out
build/sim_noise_tt``) gives -145.6 dBc/Hz at -9.5 dBm, against a limit of
-145. The first stage sets the floor: with a 12 um first stage on 0.9 mA
the block bench gave -144.96 dBc/Hz (scratch run), so it was moved back to
16 um on 1.2 mA.

Output power is not met
-----------------------

The lock bench gives -9.6 dBm at tt, and the block bench -11.6 dBm at
ss_1p14V_m40C, -14.4 dBm at ss_1p14V_105C and -8.1 dBm at ff_1p26V_m40C,
against -6 dBm at every corner (and the plan's -4.5 and -5.5 dBm). The pair
gates get 0.14 V at tt and 0.10 V at ss_1p14V_105C, against 0.25 and 0.22 V.

Two things are short. The limiter gains about 2.7 from the switch outputs to
the pair gates at tt, where about 4.3 is needed, because its stages stay
linear (`Selector`_). The output node also caps what full switching can give:
with 30.2 ohm at tt, both pairs fully switched on 4.87 mA tails give
(2/pi) x 4.87 mA x sqrt 2 = 4.4 mA, or -7.6 dBm. The plan's 37.5 ohm would
need the output node's conductance to fall from about 11 mS to 4 mS beside
the 50 ohm load. The node shows 44 - j45 ohm at tt without the load
(chain.sp, small-signal), and its conductance is the 250 ohm load (4 mS),
the bleed's output conductance (2.2 mS in a scratch operating point) and
the two pair drains on the node (about 0.9 mS each). So -6 dBm at every corner needs
both more limiter gain and a different output node (for example a longer,
lower-current bleed with a larger load, or more tail current), and each is a
further change of the plan. doc/failures/chain_limiter_gain.rst gives the
figures.

Not run
-------

The lock bench at the other three corners and with mismatch, the sign-off
range and startup benches, and chain_enable at ff_1p26V_m40C have not been
run with this chain. The cap_cmim model carries no bottom-plate capacitance,
so the 0.3 to 0.94 pF couplings will load the limiter outputs more once
drawn, and the selector's internal nets have no estimated wire loads.
