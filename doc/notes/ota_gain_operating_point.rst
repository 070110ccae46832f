OTA bench operating point after the IBIAS pin switch
====================================================

Once the bias cell got its power-down pin switch (power_down.rst), ota_gain
at the fast_cold crossing (ff, 1.32 V, 0 C) lost its operating point. Dynamic
and true gmin stepping and source stepping failed at the mid-swing point, the
transient fallback found a state in which OTA1 showed 78.6 dB of gain against
OTA2's 70.1 dB, and a later operating point of the same deck ran for more than
7 minutes of CPU without an end, where the whole deck had taken 5 s. This was
seen in `make crossings` on commit 40151d7. The same deck on the bias cell
without the pin switch, and at typ, slow and fast, converged without the
fallback.

Cause
-----

The deck's nodeset put the IBIAS pin near 0.4 V, which had also been the
input diode of the bias cell. Behind the pin switch the diode is a node of
its own (xbias.ibias) and had no nodeset, so the Newton iteration started it
far from the pin and from the level that the cascode replicas need.

Fix
---

The nodeset of ota_gain and of the model's block deck now holds the diode
too, v(xbias.ibias) = 0.4 V. ota_gain then converges at every corner and
crossing with no fallback (fast_cold in 5.0 s of CPU, `signoff sim` of the
crossings configuration), and gives the same figures as before the pin
switch.
