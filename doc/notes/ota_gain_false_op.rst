ota_gain solves a false operating point away from the locked corners
====================================================================

ota_gain run at the 27 points of ss, tt and ff, 1.08, 1.2 and 1.32 V and
0, 35 and 70 C (`signoff sim ... ota_gain --corner C --at temp=0,35,70
--at vdd=1.08,1.2,1.32`, schematic, 6 to 9 s of CPU a run) printed at
ss, 1.32 V and 0 C a swing gain of -93.9 dB and margins of -330 mV at the
low output level, where the other two levels gave 72 dB and +10 mV.

Cause
-----

The bench, not the circuit. Each `op` and `ac` solved the bias cell from
the nodesets again, and at that level it ended with vbn_cas at 0.22 V,
vbp_tail 75 mV below VDDA, the tails off and both outputs at 1 mV. A
transient started from that state with `.ic` returns to the bias cell's
one state (vbn_cas 0.477 V) within 7 us, so it is no equilibrium. Other
tolerances and nodesets only moved the fault: with nodesets on every inner
node of the bias cell and reltol 1e-5 it came back at ss, 1.2 V, 0 C and
at ss, 1.08 V, 70 C, and with reltol 1e-4 at tt, 1.32 V, 35 C with vbn_cas
20 mV high, each a state that a transient leaves within 20 us. The bias
cell's lines drive only gates, so its state cannot depend on the output
level; a Newton solution that does is a false one.

Fix
---

The bench starts the bias cell up in a 300 us transient, as on the chip,
and then holds each of its five output lines (vbn_load, vbn_cas,
vbp_tail, vbp_cas, vicm) at the level that it settled to through 1e12 H
and 1 ohm: a short at DC and 6e12 ohm at 1 Hz, so the gain, gm and noise
still see the bias cell as it is. The run ends with an error, and prints
no figure, if the lines still move by more than 20 uV over the last 50 us
of the start-up, or if any operating point has more than 1 nA in the holds
(the bias cell disagreeing with its held level), the differential output
more than 1 mV off its target or the common mode more than 5 mV off VCM.
Every one of the 27 points then converges. At the 25 points where the
bench with nodesets alone had converged, the margins agree with it to
0.02 mV and the swing gains to 0.01 dB (bias cell with XN1A at 23.7 um).
A copy of the run deck at ff, 1.08 V and 0 C whose vbn_cas hold sits
20 mV above the settled level stopped with the error (20.2 nA in the
holds), which is how the check was seen to trip. Each run costs about 1 s
more for the start-up.

The model bench's block deck
----------------------------

The model bench measures the OTAs with the same servo and bias cell in a
deck of its own, which kept the nodesets alone. After XN1A went to
24.7 um, the CI run of 1aae137 stopped it at slow with OTA1's open-loop
gain at -92.9 dB ('no amplifier'), the same false state, and so
model_agreement, model_f3db and model_q gave no value and the planted C2
slip could catch nothing. The block deck now starts the bias cell up and
holds its lines in the same way, with the same checks at each gain level.
Both decks take the start-up and the holds from one file,
benches/bias_hold.inc, and each checks its three levels once, both OTAs
together, before its gain and margin analyses (which solve the same
circuit from the same start); the 27-point sweep gave the same figures
after that change as before it. `signoff sim` of model at slow, typ and fast, side by side, then
met all three rows (agreement 0.0035 to 0.018 %, f3db 999.8 to 1000 Hz;
5 min 12 s of wall time, 907 s of CPU), and its OTA1 figures at slow
equal ota_gain's (A0 70.51 dB at the swing ends, n_f 2.144).
