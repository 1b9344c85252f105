Reference devices out of saturation at the cold corners
=======================================================

The headroom deck (``signoff sim signoff/phase_shifter.toml headroom``,
schematic, ss_1p14V_m40C) gave the reference's Mp1 -45.6 mV against the
50 mV margin over vdss, with Mnp at 52.8 mV, Mpn at 64.1 mV and the master
Mpr at 108 mV.

Cause: Mp1 feeds node x, which sits at the Vgs of Mm1 plus the Vgs of the
follower Mm2, about 0.96 V at 1.14 V and -40 C. That leaves Mp1 about
0.18 V, and at 14 uA/um with L = 0.25 um its vdss was higher than that.

Two tries fell short (prototype netlists, op at each corner). A master at a
third of the density (6 um at L = 0.25 um) brought Mp1 to 17 mV at
ss_1p14V_m40C, but Mpr fell to 22 mV at ff_1p26V_m40C, because its drain
sits one helper Vgs above its gate and a lower density lowers its Vsg. Short
channels for Mm2 and the helper (L = 0.13 um) were worse at every corner
(Mpr -54 to -67 mV), which points to a higher threshold of the short
devices in these models.

Fix: the master runs at 1.2 uA/um with L = 0.5 um (Mpr 24 um, Mp1 16.8 um),
Mm2 has L = 1 um, and the helper Mmf is 64 um / 1 um on a 1 uA bias (Mfb at
L = 8 um), which brings Mpr's drain closer to its gate. In the headroom deck
the least bias margin is now 67.0 mV at ss_1p14V_m40C and 55.8 mV (Mpr) at
ff_1p26V_m40C (``doc/bias_control.rst`` has every corner).
