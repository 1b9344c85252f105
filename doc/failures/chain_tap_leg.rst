Tap leg PMOS ran in triode at the slow corners
==============================================

The gate-bias taps (vbp, then vbl) were a rppd divider fed from vdd by a
PMOS mirror output (Mrg, 100 / 0.25 um, 0.22 mA) and ending in a replica of
the tail diode. The tails need vbp near 0.95 to 0.98 V, which leaves
0.16 to 0.19 V across Mrg at 1.14 V. Its margin over the model's vdss was
-6 mV at ss_1p14V_m40C and -33 mV at ss_1p14V_105C (``chain.sp``,
schematic), so the tap current and with it every gate bias followed vdd.

Cause: any current source that feeds a node within 0.19 V of a 1.14 V
supply needs a vdss under 0.14 V to keep 50 mV, and the tap cannot move
down because the tails' own margins at ss_1p14V_105C are only 55 to 60 mV.

What was tried, each on the block bench at the slow corners:

========================================  ==============================
change                                    Mrg margin, ss_1p14V_105C
========================================  ==============================
reference PMOS twice as wide, Rta short   -4 mV
reference PMOS four times as wide         -2 mV
reference PMOS at 0.13 um                 +57 mV, but the tails fell
                                          with it at ss_1p14V_m40C
                                          (-10.2 dBm against -9.4)
========================================  ==============================

A wider source gives more current at the same gate voltage, which lifts
the taps until the source is back at the edge of triode.

Fix: the top of the tap leg is a rppd of about 750 ohm from vdd (Rtu,
1 x 2.5 um), so the leg has no mirror output left to hold in saturation.
The leg carries 0.25 mA at tt. The taps now follow vdd by about 0.6 of its
change: vbl is 0.96 V at tt, 0.92 V at ss_1p14V_105C and 1.01 V at
ff_1p26V_m40C. On the block bench every selector mirror output then keeps
at least 56 mV at every corner, and at ff_1p26V_m40C the first stage,
middle stage, driver and pairs run 17 to 139 mV into triode at the peak of
their swings.

The higher tap costs current and settling. The tails, at 0.13 um, draw
about 1.2 mA more at tt than with the PMOS leg at its lower tap, which the
smaller pair tails pay for (doc/chain.rst, Supply current). With the PMOS
leg the output phase settled 6.2 ns after enable at tt (``chain_enable.sp``,
scratch run); with the resistor it takes 18.3 ns, because the higher tap
leaves the driver nearer triode and the phase then follows the slow taps.

At ff_1p26V_m40C the cost is larger. There the taps sit highest, and the
lock bench finds only 4 of 8 states locked (the four high-end states drift
1.66 to 2.87 degrees in their last 5 ns), where the merged chain with the
PMOS leg locks 7 of 8 (lock bench, schematic, ff_1p26V_m40C). Not fixed: a
tap that holds the tails' margin at ss_1p14V_105C without rising with vdd
needs a source that keeps saturation within 0.19 V of the supply, or tails
of lower vdss so that the tap can come down.
