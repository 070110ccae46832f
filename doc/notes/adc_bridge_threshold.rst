Clock counted twice by the input bridge
=======================================

With separate low and high thresholds on the adc_bridge, the slow part of
the CLK edge passed through the unknown band, Icarus saw two rising edges
for one, and the period came out as 15.6 us instead of 31.25 us.

Fix: the bridge has a single threshold at VDDD/2.
