Common-mode offset of the switched-capacitor CMFB
=================================================

The first build held INT1's output common mode 7 to 15 mV above VCM at the
end of PHI1 at the fast corner, so start-up never entered the 10 mV band
(doc/notes/startup_fast.rst). Two causes added up:

- OTA1's CMFB load fingers were 0.3125 um wide against the 0.25 um fingers of
  the bias reference, so at mid swing the loads sank 1.4 % more than the tail.
  The SC-CMFB passes that error to the output common mode through the CMFB
  node.
- The CMFB node and the lower plates of Cs sit near Vbn_load (0.31 V at fast,
  0.44 V at slow), where the PMOS half of a transmission gate does not
  conduct. Each lone NMOS half left its channel charge on 0.2 pF every period.

Fix: OTA1's tail is 10 bias units and its loads are 5 fingers a side of the
reference's own 0.25u/16u (2 fixed, 3 on the CMFB node), so the loads sum to
the tail exactly. Cc and Cs are two units (0.4 pF) each, and the switches on
the low nodes are single NMOS devices of 0.3u/0.5u.

Runs, each a 300 us reference transient of the whole filter on the schematic
(one thread, 100 to 130 CPU s each). Figures are the steady output common
mode minus VCM at the end of PHI1 and PHI2, in mV.

=========================================  ==============  ==============
Variant, fast corner                       INT1 PHI1/PHI2  INT2 PHI1/PHI2
=========================================  ==============  ==============
first build (loops reference transient)    +10 / +2        -1 / +1
NMOS with half-size dummies, 2 units       -18.4 / -18.7   -15.5 / -15.1
NMOS 0.3u and 0.6u, no dummies, 2 units    +2.2 / -3.3     0.0 / +5.2
transmission gates, 2 units                +0.1 / -4.1     -0.9 / +3.0
NMOS 0.3u, no dummies, 2 units (built)     +1.9 / -3.6     -0.4 / +4.9
=========================================  ==============  ==============

The dummies over-cancelled, by about four times the offset they were meant
to remove. A likely cause: a dummy takes the switch's charge back when the switch opens, but
it also releases that charge when it turns off at the start of the next
connection, while the switch draws its channel from the joined node, part of
which is the Cs plate that the refresh resets. No simulation split these
terms, and the dummies were dropped.

The built variant gives +1.0 / -0.3 and -0.3 / +1.0 mV at slow and
+3.6 / +0.7 and +1.5 / +4.3 mV at typical. The startup bench prints this
steady error at every corner, and a project row holds it within 10 mV.
