Timestep too small after PD falls
=================================

The branch's `signoff run` of a schematic-only configuration on the first
NMOS-input bias cell (commit 1e7dee3) lost the tones row at slow: ngspice stopped with
'timestep too small' at 20.29 us, 0.29 us after PD fell, where the bias
cell starts from zero current. The same deck cut to 60 us stopped at the
same instant, in 3.7 s of analysis.

Cause
-----

Not isolated. The stop came with one bias cell and went with the next,
whose only change was the power-down switch XN2S in the vbp_load replica
branch (tail_leakage.rst), which does not act once PD has fallen. A
stop that comes and goes with so small a change points at the step
control meeting a fast edge of the start-up by chance rather than at a
fault of the circuit.

Fix
---

None beyond the next bias cell. Every whole-filter deck (tones, thd and
step at typ, slow, fast and slow at 70 C) was then run to 60 us with that
cell, and every one passed its PD release, in 8 to 13 s of analysis each.
The CI run of 99353ec passed every corner. A stop like this would fail
its row in CI, since a simulation that stops gives no figure.
