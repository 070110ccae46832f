Bias start-up stalls on the PD edge
===================================

bias_start at ss, 1.08 V and 70 C stopped 6 ns into the PD edge (20 us)
with 'timestep too small' on node ibias, at a step already cut to
1.25e-19 s. At 60 C and at 27 C the same deck started in 22.5 us. The
`signoff sim` run of the previous bench and bias cell at slow_hot of the
crossings configuration shows it (1.95 s of CPU).

Cause
-----

The simulation, not the circuit. A sweep of the deck from 50 to 80 C
found that it stops at 69 and 70 C only. With the bias cell of
input_pair_headroom.rst it stopped at 62, 68, 69 and 70 C, and at 66 and
70 C once the bench carried the OTA loads of bias_start_load.rst. Each
time the degree on either side starts normally with the same start-up
time. The state of the
cell at the failing instant is that of the runs that pass: PD is at 0.76 V,
its inverter has not switched, and every node holds its power-down level.
The stall goes away with any change that moves the time steps alone: a PD
edge of 10 or 40 ns in place of 20 ns, a maximum step of 20 ns, 10 fF on
any one of several nodes, or a tighter charge tolerance. A larger iteration
limit, gmin, rshunt, abstol or the trapezoidal method do not help.

ngspice's default charge tolerance (chgtol) is 10 fC, more than any small
node of the bias cell ever holds (a few fF at under 1 V), so the truncation
error of those nodes never limits the step. The step then grows until it
lands on the PD edge in a place from which the Newton iteration does not
converge, and cutting it to 1e-19 s cannot help once the capacitor
companions dominate the matrix.

Fix
---

The bench sets chgtol=1e-16, which puts the small nodes under the step
control. The deck ran with it from 0 to 80 C at ss and 1.08 V (every
degree from 55 to 80 C), at ff and 1.08 V and at tt and 1.2 V (every 4 C)
without a stall. It costs about 3.6 s of CPU a run. A maximum step of 20 ns
also ran everywhere but costs 8.2 s.

The bench now also prints no figure when the transient stops early, since
the lines after a failed transient had printed 229.98 us from the partial
record.
