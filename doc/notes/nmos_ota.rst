NMOS-input OTA
==============

Both OTAs are fully differential telescopic cascodes with an NMOS input
pair. The PMOS-input OTAs that came before had a noise factor n_f of 2.13 to
2.18, because the kit's sg13_lv_pmos card sets the thermal-noise factor FNTO
to 1.85 (1.0 for sg13_lv_nmos), so the pair alone carried about 1.78 times
the shot noise of its current (noise_factor.rst).

The stack
---------

From VSSA up, each side of OTA1 has:

==============  ========================  =========================================
Device          Size                      Why
==============  ========================  =========================================
tail            ten 8u/2u units, 1.0 uA   deep weak inversion for the least Vdsat
input pair      50u/3u, 10 nA/um          gm/Id near 27 /V at 70 C; 3 um for gds
NMOS cascode    five 10u/3u units         weak inversion; long, for the gain
PMOS cascode    five 7.2u/0.5u units      weak inversion, the least Vdsat
PMOS load       five 0.25u/8u fingers     gm/Id near 7, small noise against the pair
==============  ========================  =========================================

Two of the five load fingers on each side are fixed at vbp_load and three
are driven by the CMFB. OTA2 has twice as many units of every device at the
same densities, so one bias cell and one VICM serve both. The OTA outputs
sit at VCM. At 1.08 V and the full-scale swing (0.164 V per side) the bottom
of the stack has 376 mV for three weakly inverted devices and the top
376 mV for the cascode and the load.

The bias cell copies IBIAS into the tail units through a tail unit held at
the OTA tail node's own level (tail_reference.rst). It sets the tail node, the
pair's drains and the loads' drains with self-cascode diodes on replicas of
the OTA's own devices, and biases the loads from a replica of one OTA half at
mid swing (tail unit, input device, both cascodes and one load finger), so
the loads sum to the tail when the CMFB node sits at vbp_load. Every branch
is fed from IBIAS through the tail line and the vbp_cas branch, so no branch
feeds itself and the cell needs no start-up device. The RST buffer that
charges VICM during RST has a PMOS pair, because VICM sits only 0.19 to
0.31 V above VSSA. VICM comes from a replica of the tail and one input
device, so it follows the NMOS threshold down at fast and hot, where the
NMOS halves of the top-plate switches then have their largest drive.

Tuning the replicas
-------------------

The bottom three devices have 1.5 to 9 mV in sum at 1.08 V and 70 C (ff to
ss), so the replicas must set the tail node and the pair's drains within a
millivolt over process and temperature. The lengths of the two long
self-cascode devices set how their drops move from ss to ff. At 4 um for
XN3A the tail's margin moved by +2.2 mV from ss to ff at 70 C and at 8 um by
+8.2 mV; 5.5 um brought it near zero. The same held for XN4A, whose 10.5 um
balances the pair's margin. The top end was set the same way by XP1A. The
last steps were:

- With 1u/2u tail units and 5.3u/3u and 3.6u/0.5u cascode units, the best
  balance left OTA2's NMOS cascode 0.86 mV below saturation at tt, 1.08 V and
  70 C. The margin at typ was larger than the mean of ss and ff by the same
  amount for every length tried, so no length cured it.
- 8u/2u tail units, 10u/3u NMOS and 7.2u/0.5u PMOS cascode units lie deeper
  in weak inversion and save 4.9, 0.8 and 1.0 mV of Vdsat. With the
  replicas retuned the least margin over the 27 points is 0.54 mV (OTA2's
  PMOS load at ff, 1.08 V and 0 C), and every OTA row at the locked corners
  and the slow-hot, fast-cold and fast-low-supply rows is met.

The per-point figures are in headroom_hot.rst.

Figures
-------

All from the OTA bench on the schematic (ota_gain and ota_noise in the
branch's `signoff run` of commit 9379d73, before the follower load of the
tail reference was halved):

==========  =====  ======  ===========  ==============  ===========  ========
Corner      T      n_f     A0 at VCM    A0 at swing     Tail, OTA1   VICM
==========  =====  ======  ===========  ==============  ===========  ========
typ         27 C   1.442   61.5 dB      61.2 dB         0.988 uA     0.257 V
slow        0 C    1.415   61.6 dB      61.4 dB         0.982 uA     0.306 V
slow        70 C   1.469   57.6 dB      56.0 dB         0.986 uA     0.261 V
fast        70 C   1.481   60.6 dB      60.3 dB         0.998 uA     0.194 V
fast 1.08V  70 C   1.483   59.0 dB      57.0 dB         0.997 uA     0.188 V
==========  =====  ======  ===========  ==============  ===========  ========

n_f is the same for both OTAs to four digits. The gain at full-scale swing
is 56 dB or more over the 27 points, against 65.6 to 70.5 dB for the PMOS
OTAs (nmos_output_resistance.rst).

Design failures met on the way have notes of their own:
tail_reference.rst, tail_leakage.rst and nmos_output_resistance.rst.
