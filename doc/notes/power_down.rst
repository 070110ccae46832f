IBIAS in power-down
===================

The datasheet said that the bias is off while PD is high, but the reference
kept its 100 nA flowing from VDDA. No figure showed it, because no bench
measured the supply current in power-down.

Cause
-----

XQ0 of the bias cell shorted the IBIAS pin to VSSA while PD was high. The
mirror behind the pin was then parked, but the reference that sources the
pin still had its full headroom and delivered its 100 nA into XQ0. The
bench's reference was an ideal 100 nA source from VDDA, which would have
hidden any fix, because it drives its current through any pin level.

Fix
---

- The IBIAS pin is held at VDDA in power-down by two stacked PMOS pull-ups
  (XQ7, XQ8). A reference with a PMOS output on VDDA then has no headroom
  and delivers nothing.
- A transmission gate (XN0E, XP0E) between the pin and the input diode
  opens in power-down, and XQ0 still parks the diode at VSSA. The start-up
  device XS keeps its gate on the diode, so it stays off in power-down and
  starts the cell as before after PD falls.
- In the benches the reference is a current source from VDDA whose
  100 nA falls as 1 - exp(-Vsd/26 mV), as the output of a weakly inverted
  PMOS does (benches/fixture.inc). At the running pin level its current
  is 100 nA.

Attempts
--------

#. XQ0 turned into a PMOS pull-up on the pin, the pin still wired to the
   diode, and XS cut off by a series PMOS: 48.5 nA at fast and 4.1 nA at
   typ (pd_current, int1 extracted, a version that was not committed). With
   the diode's gate at VDDA the pull-up fed 26.4 nA, about 20 nA of it gate
   leakage of XN0 (0.25u/16u) and 4.7 nA through XN0C, which then held the
   whole supply across it.
#. A single NMOS switch of 1u/0.5u between the pin and the diode: 29.4 nA
   at fast (schematic, not committed). The switch alone leaked 7.7 nA,
   because in this kit a 0.5 um channel leaks more than a minimum one,
   whose threshold is higher.
#. The same switch at 0.3u/0.13u: 22.0 nA at fast (schematic, not
   committed), but bias_start at slow rose from 36.4 to 57.0 us. While the
   diode climbs past about 0.55 V at slow, the NMOS cannot pass the
   reference, and the bench's ideal reference pushed the pin to 1.49 V,
   above VDDA, where its current went into VDDA through the pull-up. A real
   reference would have run out of headroom instead. A PMOS in parallel
   carries the current there.
#. The transmission gate, with a single pull-up: start-up as before, but
   the pull-up leaked 0.65 nA into the reference while running at fast
   (bias_start's bias_ua 0.4026 uA against 0.3987 uA). Two in series give
   0.4001 uA.

Figures
-------

pd_current prints the VDDA current averaged over the last 10 us of a 40 us
transient, with the supply ramped from zero under PD and CLK running, and
the IBIAS pin's level. Both columns are whole-filter runs with int1
extracted, before on commit f3e8421 (the bench alone) and after on commit
5bd3eff.

======  =================  ================  ===============  ================
Corner  Current, before    IBIAS, before     Current, after   IBIAS, after
======  =================  ================  ===============  ================
typ     101.13 nA          0.2 mV            1.16 nA          1.20 V
slow    100.14 nA          0.3 mV            0.14 nA          1.08 V
fast    121.92 nA          0.2 mV            23.24 nA         1.32 V
======  =================  ================  ===============  ================

The current over 15 to 20 us and 20 to 30 us of the fast run is within 1.5 %
of the figure, so the window is settled. Where the leakage goes is in the
error budget.

Start-up and running figures, before and after:

==============================  ================  ================
Run                             Before            After
==============================  ================  ================
bias_start at typ               31.38 us          31.32 us
bias_start at slow              36.4 us           36.28 us
bias_start at fast              24.56 us          24.5 us
bias_ua of bias_start at fast   0.3987 uA         0.4001 uA
startup at typ                  63.1 us           47.475 us
startup at fast                 31.85 us          31.85 us
cm_error at typ, fast           4.662, 5.799 mV   4.677, 5.871 mV
noise at typ, 70 C              77.15 uVrms       77.15 uVrms
loops at typ, dm and cm margin  85.27, 82.23 deg  85.26, 82.23 deg
power of tones at typ           4.031 uW          4.036 uW
==============================  ================  ================

bias_start (schematic) ran before on f3e8421 and after on 5bd3eff. startup
ran at typ on a copy of f3e8421 and on 186cbc5, which holds the same
circuit as 5bd3eff, with int1 extracted. The before figures at fast and
of noise, loops and power are those of the CI run of b6f8b39, and the after
figures of noise, loops and power come from the same circuit with int1
extracted. The power rose by 0.005 uW because the reference's 10 GOhm now
returns to VDDA and adds 75 pA to the diode, where it took 45 pA away
before, so every bias current is 0.12 % higher.

The start-up at typ is half a period shorter. While RST is still high the
tail currents overshoot, by 114 % before and 41 % after at the phase end
31.9 us after PD falls, and after the change they are within 5 % at the
next phase end, half a period sooner. No run has separated the part of the pin's charge, which now leaves
VDDA at the release, from that of the bench's new reference.

The pin's capacitance is dumped into the diode and vbn_load when PD falls.
The bias_start deck with the bench's reference model and 0.5, 2 and 5 pF
on the pin (copies of the runs on 5bd3eff, schematic) started in 36.42,
37.64 and 43.42 us at slow and in 21.52, 23.72 and 38.66 us at fast,
against 60 us. A reference with more than 5 pF on the pin needs a check of
its own.
