PMOS bias units too dense for their legs
========================================

The bias_p unit was a 2 um by 0.5 um PMOS at 50 uA, which needs about
0.93 V of source-gate voltage and 0.45 V of vdss. Two legs that hung on it
ran out of saturation in the first headroom run of this core
(``benches/headroom.sp`` through ``benches/blocks/run.tcl -cells``, schematic):

============================  ==========  ==============  ==============
Device                        tt_1p20V    ss_1p14V_m40C   ff_1p26V_m40C
============================  ==========  ==============  ==============
injector M5 (replica source)  -15 mV      -50 mV          +55 mV
bias Mnp (bias_p sink)        -69 mV      -57 mV          +68 mV
============================  ==========  ==============  ==============

The injector's replica stands at about 0.8 V (its own Vgs plus the sinks'
drain voltage), which leaves a bias_p unit about 0.35 V at 1.14 V. In the
bias block, bias_p itself sat only about 0.27 V above vss, so the switch
Msp and the sink Mnp under it had almost nothing to share.

Fix: the replica is fed from a local mirror of its own (M9 from bias_n into
the low-density PMOS diode M10, copied by M5), and the bias_p unit is now a
4 um by 0.5 um PMOS at 50 uA (Mdp 16 um, its boost copy Mdpb 320 um). The
only device left on bias_p is the injector's sink source M8 (six units,
24 um). In the next run M5 kept 47 mV at ss_1p14V_m40C and 124 to 199 mV at
the other two corners, and Mnp 68 to 208 mV.
The final margins are in ``doc/design.rst`` and ``doc/bias_control.rst``.
