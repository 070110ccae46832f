Input-pair headroom at slow
===========================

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

The 40 mV target is out of reach
--------------------------------

At slow the saturation voltages of the top three are 124.7 mV (tail),
95.5 mV (input pair) and 106.0 mV (cascode), 326 mV in all, which leaves
64 mV for the three margins together, so 21 mV each at best. The input pair
and the cascode are in weak inversion, where Vdsat does not fall below
about 4 kT/q (94 mV at 0 C), so even three devices in deep weak inversion
would leave 36 mV each. 40 mV on each needs the OTA output common mode at
least 57 mV below VCM at the present densities, which the bottom of the
stack (93 mV of margin in all at slow) cannot give, or another stack.

At 1.08 V and 70 C the three saturation voltages add up to 400 mV, more
than the 390 mV available, so no bias keeps the top in saturation there.
The drops of both replicas rise with temperature like the saturation
voltages they track, so the cascode takes the whole deficit. The swing gain
stays at 59.2 dB or more, against the 50 dB budget.
