Tail reference at its own Vgs
=============================

The first NMOS-input bias cell took vbn_tail from IBIAS into one tail unit
wired as a plain diode. A low-voltage cascode diode, as the PMOS cell had,
cannot work here: the weakly inverted NMOS tail unit's Vgs is 0.14 V at ff
and 70 C and 0.28 V at ss and 0 C, less than the tail's Vds plus the
Vdsat of a cascode above it.

Cause
-----

The diode sat at Vds = Vgs, 0.14 to 0.28 V, while the OTA tails sit at
their Vdsat plus a few mV, near 0.13 V. The 1u/2u units have a strong
drain-induced barrier lowering in weak inversion (gm/gds of the 3 um input
device is near 24), so the OTA tails carried 0.84 uA of the designed 1.0 uA
at ss, 1.08 V and 0 C and 0.99 uA at ff and 70 C (OTA bench at 27 points,
schematic). The start-up bench's tail check allows 5 %.

Fix
---

- The tail unit XN0 now sits under an input replica XN0I whose gate is on
  vicm_ref, so its drain is at the OTA tail node's own level, and IBIAS
  enters at XN0I's drain.
- A source follower XF lifts that node above the tail's gate by its own Vgs
  and drives the tail gate, with half a tail unit XF2 as its load. XF is
  0.3u/48u, so XN0I keeps 36 mV above saturation at ff, 1.08 V and 70 C.
- The OTA tails now carry 0.98 to 1.00 uA over the 27 points.
- The follower first had a whole tail unit as its load, 0.1 uA, which put
  the analog power at 4.55 uW at typ against the 4.5 uW budget (tones in
  the branch's signoff run of 9379d73, int1 extracted). Half a unit at
  the tail gate's low Vds carries about 23 nA. A quarter unit with a short
  follower was tried first: the kit's lv NMOS keeps a threshold near
  0.1 V even at 0.5 um and 0.15 um width at ff and 70 C, so the follower's
  Vgs fell to 0.05 V and XN0I left saturation by 115 mV.
