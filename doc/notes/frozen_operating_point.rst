Operating point of the frozen circuit
=====================================

The first loops run found both integrators' output common modes 230 mV
below the transient's and a DC loop gain under 1. The log showed that dynamic
gmin stepping, true gmin stepping and source stepping had all failed, so
ngspice had fallen back to a transient operating point. That point had VICM
at 0.63 V, while the bias cell runs at 0.74 V. A 300 us transient of the
frozen circuit from that point drifted back to 0.742 V, so it was not a
second equilibrium, only a failed operating point.

Seeding the operating point with every node voltage of the reference
transient (wrnodev, then .nodeset) did not help: Newton still failed. With
the 1 TOhm paths replaced by 1 GOhm it converged, but the CMFB node sat
14 mV from the transient, which is about 27 pA of switch leakage through the
paths, and 10 GOhm moved V1 by 130 mV. Resistors small enough to swamp the
leakage would have put a pole inside the CMFB loop.

Fix: each held node has a bench-only servo, a noiseless integrator of
1e12 s that injects the current keeping its capacitor at the transient's
voltage. It is exact at DC and open above a picohertz. The operating point
now converges without stepping, and the 5 mV check on the common modes stays
in every bench. The .nodeset seed is kept, because it also starts the bias
cell in its running state.
