Co-simulation does not survive a reset
======================================

The start-up bench first ran its two cases (supply ramp, then supply up with
the CMFB nodes at VDDA) as two transients in one deck, with alterparam and
reset between them. After the reset, d_cosim reported mismatched input and
output counts (2/0 and 5/0) and the second transient ran with no phases.

Fix: the deck holds two filters that share the phase generator and PD, one
on a ramping supply and one on a supply that is already up, so a single
transient covers both cases.
