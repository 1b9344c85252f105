Lower tank takes the injector out of saturation at ff_1p26V_m40C
================================================================

With R1 at 16 um by 2.78 um (about 49 ohm), 9.4 um varactors and the 40 um
pair, the drawn oscillator met its own rows and the whole circuit locked
8 of 8 at tt_1p20V_27C (span 146.3 deg). At ff_1p26V_m40C every state of
the prediction locked, but the locking law fitted the phases only to
5.2 deg rms and the bench stopped (``signoff sim signoff/phase_shifter.toml
lock --corner ff_1p26V_m40C --samples 0 -j 1``, extracted oscillator,
sizes not committed on top of commit fea1c21). The high side moved about
1.5 times as far in phase as the low side for the same detuning.

Cause: the tank sat about 0.12 V lower, and at ff its trough reached
0.50 V. The headroom deck, run by hand on the same netlists at
ff_1p26V_m40C, gave the injector's driven device -25 mV against its vdss
over the cycle, so it left saturation for part of each cycle and the
injected current depended on the phase. With the earlier 22 ohm it had
81 mV.

Fix: R1 at 16 um by 1.8 um (about 34 ohm). With the 35.2 um pair the
driven device keeps 60.4 mV at ff_1p26V_m40C (``signoff sim
signoff/phase_shifter.toml headroom --corner ff_1p26V_m40C --samples 0 -j
1`` on commit ed06748), and the fit at ff is 2.2 deg rms. This sets the
lowest tank the injector allows, about 1.03 V at tt.
