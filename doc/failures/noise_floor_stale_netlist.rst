Noise floor passed on a stale selector netlist
==============================================

After the new selector was merged, a single-corner run of the noise bench
(``signoff sim signoff/phase_shifter.toml noise --corner tt_1p20V_27C``)
read -145.03 dBc/Hz, and the row was left out of ``signoff/pending``. The
whole CI run that followed (run B in the README) read -144.81 dBc/Hz and
failed on it. The headroom, settle, range and startup runs made at the
same time had the same fault.

Cause: ``signoff sim`` reads ``build/netlist``, and the netlists had not
been rebuilt after the merge, so those runs simulated the previous
selector. Its out_p in the noise bench was -9.96 dBm, against -10.77 dBm
with the new one, and the floor follows the carrier.

Fix: the row is in ``signoff/pending`` with run B's figure, and every figure
quoted in ``signoff/pending`` and the documents now comes from run B. Run
``make netlists`` before any ``signoff sim`` after a schematic changes.
