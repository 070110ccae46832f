IBIAS clamp diode in the bench
==============================

The bench first modelled the IBIAS source with a clamp diode to VDDA. With
PD high at the start of a run, the initial operating point stopped with
'timestep too small' on that diode.

Fix: the diode is gone. The bias cell parks the IBIAS pin at VSSA while PD
is high, so the 100 nA source always has a path, and the source keeps its
10 GOhm and 0.5 pF.
