Clock pad capacitance and simulation time
=========================================

The first whole-filter runs took 420 CPU seconds per simulated millisecond.
About 130 of every 140 timepoints fell on the edges of CLK, because the bench
clock drove 1 pF through 1 kOhm and ngspice followed the RC edge of that node
at every one of the 64 CLK edges of a period, although the analog core only
sees the 8 phase edges.

Fix: CLK now drives one logic input (5 fF) through the same 1 kOhm with the
same 5 ns edges, which is what the phase generator's clock pin is. A 100 us
run fell from 14,493 to 6,431 timepoints. Slower clock edges (20 ns) and a
larger maximum step did not help, and a reltol of 1e-3 halves the cost but
is too coarse for the step and THD benches.
