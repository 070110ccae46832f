Gain of the weakly inverted NMOS stack
======================================

The first NMOS-input OTA, with a 2 um input pair, 1.5 um NMOS cascodes and
0.5 um PMOS cascodes, gave 58.2 dB of open-loop gain at mid swing (OTA
bench at typ, schematic), against 70 to 73 dB for the PMOS-input OTAs.

Cause
-----

In weak inversion the kit's lv NMOS has a low intrinsic gain: gm/gds was
24 for the input device and 29 for the cascode, against 338 for the PMOS
cascode. The output resistance on the NMOS side was about 50 MOhm, on the
PMOS side 2.4 GOhm, so the NMOS side set the gain. Doubling the PMOS
cascode's length moved the gain by 0.1 dB.

Fix
---

The NMOS cascodes are 3 um long (units of 10u/3u) and the input pair 3 um
(50u/3u, the replicas with it). The gain at mid swing rose to 61.7 dB at
typ, and the gain at full-scale swing is 56.0 dB or more over the 27
points, against the project's 50 dB. Longer devices would add input and
cascode capacitance for a few dB more.
