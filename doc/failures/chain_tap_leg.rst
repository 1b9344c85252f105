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
The leg carries 0.25 mA at tt. The taps now follow vdd by about 0.6 of
its change, so they sit higher at ff_1p26V_m40C (vbp 1.06 V), where the
output pair runs 0.2 V into triode at the peak of its gate swing. The
tails keep 55 mV or more at ss_1p14V_105C.
