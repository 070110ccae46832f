Noise stretch goal
==================

The specification's stretch goal is 70 uVrms of differential output noise
from 0 to 16 kHz, hot, as an estimate. It gates nothing, and the noise row
itself holds the estimate to 100 uVrms. Each attempt below is a design
change with the noise bench's terms at 70 C, the analog power at typ and the
settling of the slowest phase at slow, cold and hot, all with int1
extracted. The terms are those that the noise bench prints: the sampled
(1 + 4 n_f/3) kT/C of each switched branch, the wideband noise that the ADC
takes from VOUT at SAMPLE's fall (hold) and each OTA's own noise in the
band.

Attempt 1: NMOS-input OTAs
--------------------------

Both OTAs were rebuilt around an NMOS input pair (nmos_ota.rst), which took
n_f from 2.17 to 2.18 down to 1.47 to 1.48 at 70 C. Before is the CI run of
c3efbca (PMOS input pairs), after the branch's `signoff run` of 9379d73, in
uVrms:

==============  ===============  ===============  ===============
Term            typ              slow             fast
==============  ===============  ===============  ===============
n_f             2.177 / 1.476    2.174 / 1.469    2.182 / 1.481
C1              35.89 / 31.30    34.21 / 29.80    37.84 / 33.01
C4              35.89 / 31.30    34.21 / 29.80    37.84 / 33.01
C2              36.62 / 31.94    34.91 / 30.41    38.61 / 33.68
C6              35.74 / 31.17    34.07 / 29.68    37.68 / 32.87
hold            38.56 / 32.72    37.06 / 31.69    40.03 / 33.79
OTA1 in band    20.96 / 24.47    21.42 / 24.17    21.39 / 28.57
OTA2 in band    13.31 / 13.12    13.41 / 13.20    13.40 / 13.14
total           85.42 / 76.10    82.05 / 73.11    89.52 / 80.77
==============  ===============  ===============  ===============

Each branch term fell by the square root of the ratio of (1 + 4 n_f/3), and
the hold term with n_f as well. OTA1's noise in the band rose by 3 to 7
uVrms, most at fast; its split into flicker and white parts was not run.
The total still misses 70 uVrms at every corner; slow comes closest at
73.1 uVrms.

Power at 1.2 V, typ, and settling of the slowest phase (step), before /
after:

===================================  ===============  ===============
Figure                               before           after
===================================  ===============  ===============
analog power, typ                    4.283 uW         4.552 uW
settling at slow, INT1 / INT2        7.24 / 6.55 us   6.67 / 5.96 us
settling at slow and 70 C            8.63 / 7.89 us   8.09 / 7.34 us
===================================  ===============  ===============

The bias cell of 9379d73 drew 0.1 uA more than the one that was kept: its
tail reference's follower had a whole tail unit as its load. With half a
unit (commit aa65000) the power at typ is 4.472 uW (tones at typ, `signoff
sim` on the branch, int1 extracted). The design as built gives 76.1,
73.1 and 80.8 uVrms at typ, slow and fast, 4.472 uW and
settling of 6.66 / 5.96 us at slow and 8.09 / 7.34 us at slow
and 70 C (CI run of .ci/run on commit 99353ec).

What is left
------------

The branch terms are now 30 to 34 uVrms each and the hold term 32 to 34,
so no single term sets the total. The next attempts follow the plan: INT1
has settling margin, so C1, C4 and CA can grow at no current; the hold term
falls with the load on VOUT and OTA2's n_f; and an unswitched damping
branch would take out the C6 term.
