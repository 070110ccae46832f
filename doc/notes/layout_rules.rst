Latch-up and wide-metal rules measured apart from the kit's deck
================================================================

layout/rules.py measures LU.b and the wide-metal spacing rules (M1.e, M1.f,
M2.e to M5.e, M2.f to M5.f and TM2.bR) on a GDS with plain region arithmetic,
and `make rules` runs it on INT1. It derives N+ Activ, substrate ties and
wide lines as the IHP SG13G2 KLayout DRC deck does (sections 5.16, 5.17,
5.25 and 7.2 of its rule tables). In two places it reads the rule more
strictly than that deck; both showed when the deck ran on the drawn
cases of tests/cases/rules.

Latch-up
--------

The deck's LU.b grows the ties by 20 um and flags an N+ area only when the
area does not touch that reach at all. An N+ strip that starts 5 um from a
tie and ends 30 um from it passes there. The project's script removes the
reach from the N+ area and flags whatever is left, so every part of the area
is held to 20 um. The reach is a circle, so a corner 15 um away in both
directions (21.2 um) fails too.

Wide-metal spacing
------------------

The deck checks each metal against its own wide part (the part that survives
shrinking by half the width threshold and growing back). Where both lines
are wide, the wide part's edges coincide with the metal's and shield the
space between the two lines from the check. Two 0.5 um Metal1 lines 0.2 um
apart over 20 um therefore pass M1.e in the deck, and only M1.b (0.18 um)
holds them. Mn.e, Mn.f and TM2.bR are built the same way and miss the same
case. The project's script
first finds every space under the limit on the merged layer and then keeps
those with an edge on a wide part, with the run taken along that part.

Runs
----

The kit's deck ran on one thread, about 6 CPU seconds a run, on single cases
and on one GDS that held the last three. Figures are the violations found.

========================  ===============  ===============
Case                      rules.py         kit's deck
========================  ===============  ===============
m1_wide_at_0.20           M1.e 1           M1.e 1
m1_two_wide_at_0.20       M1.e 1           none
m3_wide_at_0.22           M3.e 1           M3.e 1
tm2_wide_at_4             TM2.bR 1         TM2.bR 1
tie_25um                  LU.b 1           LU.b 1
diagonal_15um_each_way    LU.b 1           LU.b 1
near_corner_far_end       LU.b 1           none
m2_two_wide_at_0.22       M2.e 1           none
m3_two_wide_12_at_0.40    M3.f 1           none
tm2_two_wide_at_4         TM2.bR 1         none
========================  ===============  ===============

INT1 as now drawn is clean under both readings. `make rules` reports no
violation of any of the twelve rules, and the kit's deck passes it in the
drc check of signoff/int1.toml. Its N+ areas (35, in the switches, the CMFB
switches, the input pair and its dummies, the tail and the NMOS cascodes)
are all within 20 um of one of the nine p-tap areas.
