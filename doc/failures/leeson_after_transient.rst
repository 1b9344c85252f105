Leeson estimate taken after the transient
=========================================

With the new level chain the leeson bench read -84.5 dBc/Hz at 1 MHz in run
A, where the first cut had given -111.9. The circuit had not changed in a way
that could explain 27 dB.

Cause: the deck ran its 25 ns transient first, for the free-running
amplitude, and the one-point .noise second. After the transient ngspice did
not linearise the circuit at the same point as a fresh operating point. The
noise current into the tank came out as 0.39 nA/sqrt(Hz), with the drain
junction noise of the two injector devices as its largest terms, where the
same deck without the transient gives 16.9 pA/sqrt(Hz). A sweep from 5.5 to
6.1 GHz at the operating point stays between 16.8 and 17.1 pA/sqrt(Hz), so
the one-point figure alone was wrong. Which state the first cut's run
linearised at is not known, so its agreement was luck.

Fix: the noise analysis runs first and its result is kept in a variable,
then the transient gives amplitude and frequency. At tt the bench now reads
a noise factor of 9.6 dB over the coil alone, a tank power of -1.9 dBm and
-111.7 dBc/Hz at 1 MHz (signoff sim leeson on the schematic, the circuits of
commit 1977420). The chain's noise bench has the same order, transient
first, but gives the same floor (-146.0 dBc/Hz at tt) either way, because
the chain alone has one operating point near its driven state.
