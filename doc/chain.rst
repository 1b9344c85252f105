Level chain: buffer, polyphase filter and selector
===================================================

The chain takes the tank voltage, turns it into I and Q, and adds them with
the signs that the quadrant code selects. It is three xschem leaf cells
(``buffer``, ``polyphase``, ``selector``) with the ports given in the
architecture. Every figure below comes from the schematic netlists,
simulated by ``benches/blocks/chain.sp`` or ``chain_noise.sp`` through
``benches/blocks/run.tcl``, unless it is marked as a scratch run. The
testbench uses ideal stand-ins for the tank, the bias block and the control
block, and the top level's wire estimates (20 fF on buf_p and buf_n, 15 fF
on each filter output, 50 fF on out_p and out_n). The tank stand-in swings
0.40 V peak a side around 0.9 V at 1.2 V and 1.26 V, and 0.35 V at 1.14 V.
The buffer is AC coupled, so the tank's DC level does not matter here.

This is the third cut. It still misses the output power row by 7 to 11 dB,
as described under `Output power is not met`_.

Buffer
------

The buffer is a limiting stage. The tank drives a cascoded NMOS pair through
0.6 pF of cap_cmim on each side, so 0.29 to 0.33 V of the tank swing reaches
each gate and the tail is steered from side to side on every cycle. The pair
runs in triode at its gate peak, which is expected in a switching pair.

The load is 600 ohm of rppd, high against the filter's input, and PMOS
bleeds carry most of its DC. Of the 4.6 mA on each side at tt, the bleed
takes 3.95 mA and the resistor 0.6 mA, so the outputs sit at 0.84 V. The
cascodes are twice as wide as in the second cut. Their lower Vgs lifts cp,
which gives the conducting pair device more Vds and makes it switch harder.

========  ===============================  =========================================
device    size                             purpose
========  ===============================  =========================================
C1, C2    cap_cmim 20 x 20 um (0.6 pF)     tank coupling
R1, R2    rppd 0.5 / 10 um (5.2 kohm)      gate bias from vbg
M1, M2    80 / 0.13 um, 16 fingers         pair
M3, M4    220 / 0.13 um, 44 fingers        cascodes, gates on vcas
R3, R4    rppd 4 / 8.97 um (600 ohm)       loads
M12, M13  PMOS 240 / 0.13 um, 60 fingers   bleeds, 96:1 from M14
M5        2484 / 0.5 um, 207 fingers       tail, 207:1 from the 12 um diode M7
M9, R5    1 / 0.13 um on 6.8 kohm          pair replica, sets the gate DC
M11, R6   1.4 / 0.13 um on 11.4 kohm       cascode replica, sets vcas
========  ===============================  =========================================

Every bias is made locally from one unit source on bias_p (M6, M8, M10) or
one unit sink on bias_n (M15), so the whole block is off when enable is low.
The tail draws 9.1 mA at tt.

The cascode replica asks for more than a unit source can give at the low
supply. M10 then runs with about 0.13 V across it, and vcas sits at 1.01 V
with vdd at 1.14 V. This is deliberate, because a high cascode gate keeps
the pair out of deep triode.

The tank sees 103 to 108 fF and 3.3 to 3.4 kohm on each side. The cascode
isolates it from the selector, and the load changes by at most 0.05 fF over
the four codes.

Polyphase filter
----------------

The buffer outputs are AC coupled through 3 pF of cap_cmim, and 5 kohm rppd
holds the filter at vss, so the switches behind it sit near vss with a large
overdrive. Two of the four first-stage inputs are tied to each buffer output,
so each buffer output sees R/(2 sqrt 2), 88 ohm, before the selector loads
the filter. With the selector in place the input is 59 - j68 ohm at tt
(a scratch copy with a current probe).

========  ==============  ===============  ==========================
stage     R (rppd)        C (cap_cmim)     pole
========  ==============  ===============  ==========================
1         250 ohm         120 fF (8.9 um)  5.3 GHz
2         250 ohm         92 fF (7.8 um)   6.9 GHz, before the load
========  ==============  ===============  ==========================

The second stage carries the switches and the pair gates, about 100 fF on
each output with the wire. The two poles were placed by the spread of the
four codes at tt, ss_1p14V_m40C and ff_1p26V_m40C, which is the figure that
shows the quadrature the selector sees. Q leads I, so q_p peaks a quarter
period before i_p. The selector relies on this sign. If Q lagged, every
quadrant in the code table would change sign.

Note that the quadrature measured at the filter outputs moves with the code.
Each pair's Cgd couples the summed drains back through the switch into the
filter, so at tt Q leads I by 94.9 degrees in codes 11 and 00 and by 84.2
degrees in codes 01 and 10. The mean over the codes is 89.6 degrees, and the
output steps follow the mean. The testbench prints both the mean and the
spread.

Selector
--------

Each filter output feeds two NMOS switches (10 um, two fingers). A switch is
on when its drive is at vdd, and its source and drain sit at vss. Behind the
switches, 1 pF of cap_cmim couples into the pair gates, which 3 kohm rppd
biases from a replica of the pair (M21, M22, R11). The coupling is 12 times
the pair's gate capacitance of 85 fF, which includes the Miller part from
the drains (measured in a scratch copy with a probe at the gate). With every drive low, the switches are open and the gates rest
at that bias, 0.93 V at tt.

=========  ===============================  =========================================
device     size                             purpose
=========  ===============================  =========================================
M1 to M8   10 / 0.13 um, 2 fingers          polarity switches
C1 to C4   cap_cmim 25.8 x 25.8 um (1 pF)   gate coupling
M9 to M12  60 / 0.13 um, 12 fingers         I and Q pairs
M13, M14   1752 / 0.5 um, 146 fingers       tails, 146:1 from the 12 um diode M16
R9, R10    rppd 12 / 11.27 um (250 ohm)     shared loads
M17, M18   PMOS 240 / 0.13 um, 60 fingers   bleeds, 130:1 from M20
C5, C6     cap_cmim 62 x 62 um (5.8 pF)     DC blocks to out_p and out_n
M22, R11   0.88 / 0.13 um on 5.4 kohm       pair replica, tail node near 0.2 V
=========  ===============================  =========================================

The two tails draw 6.6 mA each at tt, and the pairs run at a gm/Id of 7.2
per volt. The bleeds carry 5.2 mA of the 6.6 mA on each side, so the loads
carry 1.4 mA and the drains sit at 0.85 V. At the operating point each
drain node carries about 330 fF (pair drains, bleed and wire) beside 68 ohm,
so with the 50 ohm load it presents 27 ohm at 5.8 GHz (small-signal, scratch
run).

The code table, with the output phase of each code at tt (out_p against
tank_p):

=======  =========  ==========  =========  ===========
code     I pair     Q pair      step q     out_p phase
=======  =========  ==========  =========  ===========
11       straight   straight    +45        -112.6
01       crossed    straight    +135       -23.0
00       crossed    crossed     -135       67.3
10       straight   crossed     -45        157.0
=======  =========  ==========  =========  ===========

Each step in the order 11, 01, 00, 10 is +90 degrees within 0.62 degrees at
every corner.

Levels
------

Peak values on one side, from the schematic. Each column is one run of
``tclsh benches/blocks/run.tcl benches/blocks/chain.sp CORNER`` at the
named corner.

=================================  ============  =============  =============  =============
figure                             tt_1p20V_27C  ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C
=================================  ============  =============  =============  =============
tank, V                            0.40          0.35           0.35           0.40
buffer gates, V                    0.330         0.293          0.295          0.320
buffer output, V                   0.218         0.194          0.184          0.233
buffer output range, V             0.59 to 1.04  0.56 to 0.97   0.58 to 0.96   0.64 to 1.12
filter output (I), V               0.079         0.070          0.068          0.083
Q against I, dB                    0.25          0.28           0.29           0.21
Q lead on I, mean of codes, deg    89.6          90.1           90.2           91.2
Q lead on I, spread of codes, deg  10.7          10.7           8.6            11.9
pair gates, V                      0.067         0.060          0.057          0.071
selector drains, V                 0.063         0.058          0.048          0.069
out_p, dBm, worst code             -14.15        -14.92         -16.56         -13.32
spread over codes, dB              0.03          0.05           0.07           0.28
largest step error, deg            0.44          0.62           0.60           0.15
differential, code 11, dBm         -11.1         -11.9          -13.5          -10.3
tank load, fF                      105.0         107.0          103.3          107.7
tank load, kohm                    3.34          3.44           3.40           3.28
load change over codes, fF         0.02          0.02           0.01           0.05
buffer current, mA                 9.38          8.40           8.68           9.85
selector current, mA               13.38         12.08          12.73          13.84
=================================  ============  =============  =============  =============

Buffer and selector draw 22.76 mA at tt (27.3 mW). With the oscillator,
injector and bias at about 6.5 mA, the whole circuit comes to about 35 mW.

The crossings were run once with the same deck. ff_1p14V_105C gives
-16.18 dBm, ss at 1.26 V and -40 C gives -13.55 dBm (a scratch copy of the
runner with that corner added), tt with res_wcs and cap_wcs gives -13.86 dBm
and tt with res_bcs and cap_bcs gives -14.62 dBm. At all four the spread is
at most 0.26 dB, the steps are within 0.65 degrees of 90, and every margin
below except the buffer pair's is positive.

Headroom
--------

Each margin is the least over one RF cycle and all four codes of
Vds - (Vgs - Vth), with Vth and the gate voltages of the current sources
taken from the operating point. The cascode and the tail of the buffer must
be in saturation at ss_1p14V_m40C.

==========================  ============  =============  =============  =============
margin, V                   tt_1p20V_27C  ss_1p14V_m40C  ss_1p14V_105C  ff_1p26V_m40C
==========================  ============  =============  =============  =============
buffer cascodes             0.041         0.073          0.086          0.040
buffer tail                 0.090         0.069          0.025          0.135
buffer pair                 -0.52         -0.50          -0.49          -0.50
selector pairs              0.234         0.226          0.210          0.284
selector tails              0.114         0.096          0.059          0.144
selector bleeds             0.031         0.058          0.047          0.020
==========================  ============  =============  =============  =============

Every device except the buffer pair stays in saturation at every corner. The
switches keep at least 0.55 V of overdrive over the whole swing at
ss_1p14V_m40C, the least of vdd - max(source, drain) - Vth. The phase lag
across the switch puts its pole at 21.8 GHz there, and at 18.0 GHz at
ss_1p14V_105C. The switch and the gate coupling lose 1.2 to 1.4 dB.

With bias_n held at vss and bias_p at vdd, buffer and selector draw 0.27 uA
at tt and 6.0 uA at ff, 1.26 V and 105 C (operating point of a scratch copy
of the deck).

Noise
-----

chain_noise.sp first checks that rppd makes thermal noise in .noise. Two
1 kohm rppd give 0.994 of 4kTR at their tap. At the bias point with code 11
the output noise at out_p, 10 MHz above 5.8 GHz, is 1.29 nV/sqrt(Hz)
(-164.8 dBm/Hz). Against the carrier of -14.1 dBm that is a floor of
-153.6 dBc/Hz at tt. The buffer switches in operation, so this is an
estimate from the balanced operating point.

Choice of impedance level
-------------------------

The architecture (Budgets, Level chain) plans the chain at a low impedance.
It calls for a filter of 100 to 150 ohm, a buffer that puts about 6 mA of
fundamental into it, and wide selector pairs (150 to 250 um) that switch on
0.1 to 0.15 V. Before this cut we swept the pair width against the filter
R at tt on scratch copies of the cells, with the second cut's buffer. The
stage capacitors kept the second cut's poles, the switches were 0.13 times
the pair width, the gate coupling 7 fF per um of pair (0.6 pF at least), and
the pair replica followed the pair's density.

==========  ==========  ==========  ==========
pair        R 100 ohm   R 150 ohm   R 250 ohm
==========  ==========  ==========  ==========
60 um       -17.9       -16.4       -15.5
120 um      -18.1       -17.1       -16.8
200 um      -19.0       -18.4       -18.7
==========  ==========  ==========  ==========

The table gives out_p in dBm for the worst code. The buffer output was
0.114, 0.143 and 0.187 V at the three filter levels, and the pair gates saw
0.03 to 0.06 V. The pairs' gate capacitance, with the Miller part, came to
85, 157 and 245 fF. Three things break the plan's budget:

- The buffer's fundamental is 0.44 of its tail, not 2/pi. In the second
  cut's buffer the conducting device had only 0.06 V across it at the gate
  peak, so the pair shares the current softly and its current is close to a
  sine. A wider buffer pair
  only trades this for less gate drive, because the tank load limits the
  coupling. Of that fundamental, 59 to 70 percent reaches the filter. The
  rest goes into the cascode and bleed drains and the load.
- Driving a 245 fF gate to 0.155 V at 5.8 GHz takes 1.4 mA, and the four
  gates together need more than the buffer delivers to the filter. The wide
  pairs therefore starve the filter, and the filter passes only 0.29 of its
  input at 200 um and 150 ohm.
- Even from ideal I and Q sources (scratch runs, not kept), the 200 um pair
  needs 0.16 V on its gates for -6 dBm at tt. Its drain node presents
  24 ohm with the 50 ohm load, not the 40 ohm of the budget.

A second sweep with the third cut's buffer and selector output stage moved
the whole table up by 1.1 to 1.4 dB and gave the same shape. Pairs of 45 to
90 um with R of 200 to 330 ohm lie within 0.8 dB of each other (-14.2 to
-15.0 dBm), and the plan's point (200 um, 100 to 150 ohm) gives -17.3 to
-17.6 dBm. We chose 60 um and 250 ohm, at the top of that plateau. At
150 ohm the same selector gives 0.6 dB less.

Output power is not met
-----------------------

The chain falls 8.2 dB short of the specification's -6 dBm at tt, 8.9 dB at
ss_1p14V_m40C, 10.6 dB at ss_1p14V_105C and 7.3 dB at ff_1p26V_m40C. It is
9.7 dB short of the architecture's -4.5 dBm at tt and 11.1 dB short of
-5.5 dBm at ss_1p14V_105C. The shortfall is in the drive that reaches the
selector gates (0.057 to 0.071 V). The third cut's selector alone, driven
from ideal I and Q sources (scratch runs, not kept), needs these gate
levels:

====================  =============  =============
out_p                 tt_1p20V_27C   ss_1p14V_105C
====================  =============  =============
-6 dBm                0.19 V         0.22 V
-5.5 dBm at 105 C                    0.24 V
-4.5 dBm at tt        0.245 V
====================  =============  =============

That is about three times what the chain delivers, and the sweeps above show
that no choice of impedance level or pair width within 23 mA comes within
7 dB. Closing the row needs limiting gain between the filter and the
selector, or a selector that switches on much less drive. Either is a change
of architecture that must be reviewed like the plan.

Earlier cuts
------------

The first cut made the buffer a small-signal stage. A 61 fF coupling
capacitor divided the tank swing down to 0.09 V at the pair gates, so the
selector pairs saw 0.038 V and the chain gave -20.0 dBm at tt and -22.4 dBm
at ss_1p14V_105C. The second cut fixed this with the limiting buffer and
the bleeds.

The second cut ran the filter at 450 ohm into 30 um pairs, gave -15.6 dBm at
tt and -18.9 dBm at ss_1p14V_105C, and its buffer cascodes touched triode at
tt. Its pairs had a gm/Id of 5.1 per volt and needed 0.27 V on their gates
for -6 dBm, against 0.06 to 0.08 V delivered. This cut makes the pairs
60 um (gm/Id of 7.2), couples them through 1 pF, raises the buffer load to
600 ohm with a wider cascode, and retunes a 250 ohm filter for the load. It
gains 1.4 dB at tt and 2.3 dB at ss_1p14V_105C and clears every headroom
margin, but does not reach the row.

The first cut's testbench also measured code 11 from 3 ns. Under full drive
the selector takes several ns to settle from the operating point, so the
first window now starts at 10 ns, and each later code is measured 2.8 ns
after its switch.

Not yet run
-----------

Mismatch samples, the enable and settling transient, and the chain with the
real oscillator and bias blocks have not been run. The cap_cmim model
carries no bottom-plate capacitance, so the 3 pF, 1 pF and 5.8 pF
capacitors will load their lower nodes more once they are extracted. The
buffer's gate feed (5.2 kohm against 0.6 pF) and the selector's gate
coupling (3 kohm against 1 pF) each have a time constant of about 3 ns,
which the settling from enable must absorb.

Supply trim
-----------

The first CI run of the whole circuit drew 36.95 mW at tt, over the
specification's 36 mW, because the chain took 23.6 mA there with the real
bias block. The selector tails were then cut from 6.6 mA to 5.5 mA each
(M13 and M14, 122 fingers instead of 146). ``chain.sp`` at tt_1p20V_27C
then gives -15.27 dBm for the worst code (was -14.15 dBm), a spread of
0.05 dB, and 20.8 mA for buffer and selector together. The tables above
are from before the trim.

The trim left the bleeds carrying 5.2 mA of each load's 5.5 mA, so the
loads carried only 0.3 mA and the bleed devices sat in triode. The bleed
diode M20 went from 1.85 um to 2.4 um (100:1), which leaves 1.5 mA in each
load again. ``chain.sp`` then gives -14.63 dBm for the worst code at
tt_1p20V_27C and -15.40 dBm at ss_1p14V_m40C, with a bleed margin of
0.083 V and 0.112 V and 20.8 mA and 18.7 mA for buffer and selector.

