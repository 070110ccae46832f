Input-pair headroom at slow
===========================

The figures below are those of the OTA with 4u/4u tail units, before the
stack was moved near weak inversion; headroom_hot.rst has the margins of
the built design over the whole range.

The OTA stack at 1.08 V holds its outputs at VCM, so with +-0.15 V per side
the top of the stack (tail, input pair and PMOS cascode) has 390 mV between
VDDA and the high output. ota_gain prints Vds minus Vdsat (the model's vdss)
of every device group at both swing ends, and the worst of the top three as
ota1_top_margin_mv and ota2_top_margin_mv.

Cause
-----

The tail's drop was set by the triode device of the VICM replica (XP3A),
and the input pair's drain by the triode device of the VBP_CAS diode
(XP4A), both hung from VDDA. The input pair therefore got the difference of
two unrelated drops. At slow (ss, 1.08 V, 0 C) it had 16.7 mV in OTA2, and
at the fast corner 2.5 mV, while the cascode had over 150 mV there.

Fix
---

The VBP_CAS diode now hangs from m3, the replica of the OTA tail node, and
XP3A carries both branches (2.2/8 um, two fingers). The input pair's drain
then sits one drop (XP4A, 0.6/8 um) below the tail level, so its margin
follows that drop alone. Both drops were sized for equal margins at slow.
The bias current is unchanged at 0.40 uA.

Worst of the top three in mV (OTA1 / OTA2) and the swing gain of the worse
OTA, on the schematic, before and after the change:

=====================  ===============  ========  ===============  ========
Crossing               Before           Gain      After            Gain
=====================  ===============  ========  ===============  ========
slow_cold              18.2 / 16.7      70.9 dB   20.1 / 20.6      71.5 dB
fast_cold (1.32 V)     5.0 / 2.5        72.4 dB   14.9 / 12.8      73.3 dB
slow_hot (1.08 V)      -47.4 / -46.1    57.1 dB   -51.7 / -50.4    59.2 dB
fast_hot_low (1.08 V)  -22.5 / -20.0    59.3 dB   -34.1 / -31.7    61.5 dB
=====================  ===============  ========  ===============  ========

The before column is a `signoff sim` of ota_gain with the previous bias
cell, the after column the `make crossings` run recorded in crossings.rst.
The bottom of the stack is unchanged (28.7 mV worst at slow).

Wider tail
----------

The tail's saturation voltage was the largest of the three (124.7 mV at
slow) because its bias unit was 1u/4u at 0.1 uA, well into strong
inversion. The unit is now 4u/4u in both OTAs and in the two replicas of
the bias cell, which lowers the tail's saturation voltage by about 21 mV
at slow. XP3A went to 2.6u/8u and XP4A to 0.55u/8u to share the gain. At
slow the tail has 31.6 mV, the input pair 28.8 mV and the PMOS cascode
24.7 mV (OTA1; OTA2 31.6, 27.4 and 25.9 mV), and the swing gain rose to
72.2 dB. ota_gain at slow, typ and fast and at the four voltage and
temperature crossings, on the schematic, gave the worst top margin of OTA1
as below, against the bias cell with 1u/4u tail units.

=====================  ===========  ==========
Crossing               1u/4u tail   4u/4u tail
=====================  ===========  ==========
slow_cold (slow)       20.1 mV      24.7 mV
typ (1.2 V, 27 C)      not run      24.6 mV
fast                   11.7 mV      17.3 mV
fast_cold (1.32 V)     14.9 mV      20.0 mV
slow_hot (1.08 V)      -51.7 mV     -46.7 mV
fast_hot_low (1.08 V)  -34.1 mV     -29.2 mV
=====================  ===========  ==========

The plan's headroom table gives the tail its 30 mV VICM margin and the top
of the stack 40 mV beyond the saturation voltages of the input pair and the
cascode. Both now hold at slow (31.6 mV, and 28.8 + 24.7 = 53.5 mV). The
drawn int1 follows the wider tail finger for finger.

40 mV on each device is out of reach
------------------------------------

With the 1u/4u tail units the saturation voltages of the top three at slow
were 124.7 mV (tail), 95.5 mV (input pair) and 106.0 mV (cascode), 326 mV
in all, which left 64 mV for the three margins together, so 21 mV each at
best. The wider tail leaves about 85 mV, so 28 mV each at best. The input pair
and the cascode are in weak inversion, where Vdsat does not fall below
about 4 kT/q (94 mV at 0 C), so even three devices in deep weak inversion
would leave 36 mV each. With the 1u/4u tail, 40 mV on each needed the OTA
output common mode at least 57 mV below VCM, which the bottom of the stack
(93 mV of margin in all at slow) cannot give, or another stack.

At 1.08 V and 70 C the three saturation voltages add up to 400 mV, more
than the 390 mV available, so no bias keeps the top in saturation there.
The drops of both replicas rise with temperature like the saturation
voltages they track, so the cascode takes the whole deficit. The swing gain
stays at 61.6 dB or more with the wider tail (59.2 dB with the narrow one),
against the 50 dB budget.
