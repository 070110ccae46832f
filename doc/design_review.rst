Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of
the plan added four cases later. This table keeps each failing case, how
serious it was, what we changed, and the run that covers it now. Where a run
does not exist yet, the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The noise budget counted too few branches and left out OTA2 at the
       ADC instant. With 1 pF sampling capacitors the estimate came to 104 to
       116 uVrms against 100 uVrms.
     - serious
     - C1 = C4 = 2.0 pF, the other arrays scaled with them, and CO of 6 pF
       per side, so VOUT carries about 12 pF while the ADC samples. The
       estimate counts all four branches and the hold-phase term, which also
       holds the noise of the switches that load VOUT.
     - noise bench, which prints each branch term and the hold term
   * - DR-2
     - V1 swung to 0.20 to 0.24 V per side, and scaling INT1 down to cure it
       pushed both integrators past 10 us of settling at the slow corner.
     - serious
     - V1 is scaled to 0.145 V per side (CA of 77 units), and the tails are
       0.9 and 1.6 uA. Both OTAs keep 50 dB of gain or more at +-0.15 V per
       side.
     - step (settling row at slow), thd at every corner, ota_gain
   * - DR-3
     - A transmission gate at mid-rail at 0 C and 1.08 V with L = 0.13 um is
       in subthreshold, and its resistance in series with the branch added
       1.4 us to the settling.
     - serious
     - Gates of L = 0.5 um (NMOS 1 um, PMOS 2 um wide). The series time
       constant of the largest branch is budgeted at 0.15 us.
     - tgate_rc, at VCM and at VICM, slow and fast, and fast at 1.08 V
   * - DR-4
     - The loop and noise benches had no DC path at the virtual grounds or
       the CMFB node, so the OTAs sat at an arbitrary bias point.
     - serious
     - Bench-only DC servos hold each such node at the level that keeps its
       capacitor at the voltage of a transient at the same corner. Each servo
       integrates through 1e12 s, so it is open at every frequency that the
       benches look at, and it is noiseless. Plain 1 TOhm paths were tried
       first and left the operating point to switch leakage. The benches
       print the resulting common modes and fail beyond 5 mV.
     - loops, noise (op_error_mv)
   * - DR-5
     - The planned step could not resolve 0.1 % at the default tolerance and
       never drove the input pair beyond its linear range.
     - serious
     - A full-scale step from -0.3 V to +0.3 V differential at reltol 1e-5.
       Settling is read from each integrator's differential output in the
       phase with the largest step.
     - step
   * - DR-6
     - RST shorted the integrating capacitors, which tied the OTA outputs to
       VICM and left CA and CB at 0 V instead of VCM - VICM.
     - serious
     - RST ties the OTA-input plates to VICM and the output plates to VCM,
       and lasts two periods after PD falls.
     - startup, which runs two periods past RST
   * - DR-7
     - The headroom table dropped the 30 mV VICM margin of the tail.
     - minor
     - The margin is kept in the replica and the gain is swept against the
       output level.
     - ota_gain at slow
   * - DR-8
     - With both integrators settling in the same phase, each waited on the
       other.
     - minor
     - INT2 integrates while INT1 holds (see the second review, case 4).
     - step
   * - DR-9
     - Stability was not measured in the hold phase, in which the ADC samples.
     - minor
     - Both phases are measured.
     - loops
   * - DR-10
     - At fast and hot VICM sits near VDDA - 0.33 V, where only the PMOS half
       of a top-plate switch conducts.
     - minor
     - The PMOS half is twice the NMOS width.
     - tgate_rc at fast, and at fast with 1.08 V
   * - DR-11
     - The CPU aim of the plan broke inside its own tolerance.
     - minor
     - The CPU time of every bench is recorded. The whole circuit needs far
       more than 50 s per simulated millisecond, so the simulated windows
       were shortened.
     - doc/notes/cpu_time.rst
   * - DR-12
     - OTA2's gm was short even with nominal capacitors.
     - minor
     - Covered by the fix of DR-2.
     - ota_gain, step

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The plan gave C6 no phase. Built as a delay-free damping branch with
       the plan's ratios, the poles have Q = 0.80 and the response peaks,
       while every row still passes.
     - serious
     - C6 samples VOUT while INT2 holds and returns it in the next PHI2, so
       the damping carries one delay, as the ratios assume. The step bench
       also fits Q.
     - step, the project's own row q (0.686 to 0.728)
   * - 2
     - After a long power-down the CMFB load-gate node has leaked, and Cc
       only recovers over about nine periods.
     - serious
     - RST also ties each CMFB node to Vbn_load while the outputs sit at
       VCM, so Cc is charged before RST ends.
     - startup, whose second filter starts with both CMFB nodes at VDDA
   * - 3
     - The 100 nA VICM replica cannot charge the OTA-input plates of CA and
       CB (57 pF) within RST.
     - serious
     - A follower of 2 uA, enabled only during RST, drives VICM while the
       replica is disconnected.
     - startup (input common mode within 10 mV of VICM), bias_start
   * - 4
     - Both integrators settled in the same phase, so INT2 followed a V1 that
       was itself still settling, which needed 10.8 us.
     - serious
     - INT2 integrates while INT1 holds. C2 and C4 each sample an output
       that finished its phase, and the loop keeps one delay.
     - step (settling row at slow)
