Design review
=============

The plan had two reviews, and the first build, the revised plan, the
specification as built and the worst corner as built one each. Each table keeps the failing case, how serious it was, what changed
(or why nothing), and the test or run that covers it now. Where a run does
not exist yet, the item stands in ``signoff/pending``.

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
     - tgate_rc, at VCM and at VICM, in every signoff run at typ, slow and
       fast (row switch_tau), and in ``make crossings``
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
     - tgate_rc at fast in every signoff run, and at fast with 1.08 V (the
       crossings fast_hot_low and fast_large_passives of ``make crossings``,
       doc/notes/crossings.rst), which also became a project row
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

Review of the first build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB-1
     - At fast, INT1's output common mode stood 7 to 15 mV above VCM at the
       end of PHI1, steady, so start-up never entered the 10 mV band.
     - serious
     - OTA1's tail is 10 bias units and its loads 5 fingers a side of the
       reference's 0.25u/16u, so they sum to the tail. The switches on the
       low CMFB nodes are single NMOS devices, and Cc and Cs are two units
       each. Half-size dummies were tried and over-cancelled
       (doc/notes/cmfb_offset.rst).
     - startup, 8 periods past RST with its checks over a whole period;
       its steady error per integrator and phase (row cm_error, 10 mV,
       both runs, every corner)
   * - RB-2
     - Off-grid widths (0.3125, 1.333 and 0.889 um), a 9-finger input pair,
       CA of 77 units and no dummies in the schematic.
     - serious
     - Every width on the 5 nm grid, even finger counts on matched pairs,
       counts C1 = C4 = 10, CA = 76, C2 = 21, CB = 83, C6 = 20 (ideal corner
       1001.4 Hz, Q 0.709), OTA2's tail at 18 units, and every drawn dummy
       (input pair and load row ends, the ring of 60 units round the array)
       an instance of the schematic.
     - lvs of signoff/int1.toml; step (f3db, q, settling); the f3db rows
       with int1 extracted
   * - RB-3
     - The noise estimate left out the OTAs' in-band noise and froze the
       hold term with PHI1E high.
     - serious
     - The hold term is taken as the ADC sees it (with PHI1E low then, at
       SAMPLE's fall with the sampler on VOUT since RC-3), and each
       OTA adds an in-band term from its input-referred .noise density,
       1 Hz to 16 kHz, shaped by its noise gain and the loop. README says
       what the estimate counts.
     - noise (noise_int1_inband_uvrms, noise_int2_inband_uvrms,
       noise_hold_uvrms); tests of kutla.noise.inband_term and
       kutla.filter.ota_noise_gain
   * - RB-4
     - A missing 4 kHz tone gave -158 dB, thd() of noise +20 dB, a record
       cut at a line boundary passed, and the bench arithmetic had no tests.
     - serious
     - Amplitude floors on every fitted tone, record lengths counted after
       RST, the loop, noise and netlist arithmetic moved into kutla.
     - tests/test_measure.py with the three cases of tests/cases/,
       tests/test_loops.py, tests/test_noise.py, tests/test_netlist.py,
       each start-up column stuck
   * - RB-5
     - Claims with no run behind them: tgate_rc at fast with 1.08 V, an
       order of work that the history does not show, a typed 200 fF unit.
     - serious
     - The crossings run tgate_rc at fast with 1.08 V and became a row; the
       unit is measured at the corner; the claims on the order of work are
       gone.
     - ``make crossings`` (doc/notes/crossings.rst); row
       switch_tau_low_supply
   * - RB-6
     - The input pair had 17 mV above saturation at slow, set by two
       unrelated triode drops.
     - minor
     - The VBP_CAS diode hangs from the replica of the tail node
       (input_pair_headroom.rst). Since RC-1 the tail and pair replicas
       set both about 10 mV above saturation from 0 to 70 C and the
       cascodes take the rest: at slow the tail keeps 10.6 mV and the pair
       11.3 mV (ota_gain, schematic, commit efbc3f4). 40 mV on each device
       is out of reach (headroom_hot.rst) and is listed in
       signoff/pending.
     - ota_gain at every corner and crossing (top_margin_mv); rows
       ota_margin, ota_margin_hot, ota_margin_fast_cold and
       ota_margin_fast_low_supply
   * - RB-7
     - RST fell on the edge on which PHI1 rose.
     - minor
     - RST falls on the edge that starts count 31, one clock before PHI1.
     - startup (row rst_in_gap, 0.5 to 1.95 us); the record shows the first
       integration after RST
   * - RB-8
     - Each complement output passed one inverter more than its true output.
     - minor
     - Each complement passes an always-on transmission gate and one
       inverter, so both outputs have two stages.
     - clkdrv_edges (skew_ns, both edges of every line)
   * - RB-9
     - Settling was read against the value 10 ns before the early edge, and
       each integrator saw about 77 % of its full-scale step.
     - minor
     - Settling is measured against the value extrapolated from the tail of
       the phase, a phase still moving at its end fails, and the input sits
       16 periods after RST before the step.
     - step (row step_share, 0.95, and the settling row); int1_settle;
       tests of kutla.measure.settle_time
   * - RB-10
     - The frozen states missed the gaps and the intervals with the early
       phase low.
     - minor
     - loops freezes six states (each phase early and late, and both gaps)
       and noise freezes the state in which the ADC takes VOUT (PHI1E low
       then, PHI1E high with the sampler tracking since RC-3).
     - loops (24 loops per corner)
   * - RB-11
     - CI printed the open items only on success, passed with no
       configuration and fell back to a machine path.
     - minor
     - .ci/run prints signoff/pending on every exit, fails without a
       configuration, PDK_ROOT or a klayout module.
     - .ci/run
   * - RB-12
     - Benches reached devices inside int1 by instance name.
     - minor
     - Every device and MIM unit is found by its nets in the flattened
       integrator (kutla/netlist.py), for the schematic and the extraction
       alike. See RP-1.
     - loops, noise and startup with int1 extracted
   * - RB-13
     - The whole-filter decks reached their operating point only through
       ngspice's transient fallback.
     - minor
     - The supply, VCM and the input common mode ramp from zero with PD
       high, so tones, step and thd start from the unpowered circuit. In
       the final CI run their operating point converged directly or through
       dynamic gmin stepping, and none took the transient fallback. The
       startup deck also holds a second filter that starts with its supply
       up and PD high, as after a long power-down. Its floating plates have
       no DC path, so that deck's operating point took the transient
       fallback at typ and slow (not at fast). That is kept and not seeded:
       the charge of those plates after a long power-down is set by
       leakage, which no run here fixes, and the bench then shows that
       both filters leave whatever state they start from within 10 mV of
       their common modes after RST.
     - tones, step, thd (the gmin and fallback notes of their ngspice logs
       in the final CI run); startup (rows startup and cm_error)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP-1
     - Extracting int1 voided the loops, noise and startup rows, because
       they found the OTA by its instance line.
     - serious
     - The benches flatten both integrators and find devices by nets: the
       loop probe moves the channel terminals of the cascodes on each output
       onto probe nets, the start-up sums the fingers gated by vbp_tail, the
       MIM units are counted between their plates, and every plate that only
       capacitors and open switches hold gets a DC servo.
     - loops, noise and startup in the signoff run with int1 extracted;
       tests/test_netlist.py with a flat and a hierarchical netlist
   * - RP-2
     - OTA1's tail of 9 units could not be split into whole-unit loads.
     - serious
     - Tail of 10 units, 5 load fingers a side (2 fixed, 3 on the CMFB
       node), input pair of 10 fingers a side.
     - startup (cm_error); lvs of int1
   * - RP-3
     - CA could not become even alone without moving the corner by 1.3 %.
     - serious
     - The counts of RB-2, retuned together, and OTA2's tail at 18 units.
     - step (f3db, q, settling at slow)
   * - RP-4
     - The model fault as planned cannot be caught, because the model and
       the transistors read the same netlist.
     - serious
     - Project rows on the model's own corner and Q at every corner
       (model_f3db, 960 to 1040 Hz, and model_q, 0.686 to 0.728), and the
       planted slip in C2 of int2, which stays schematic.
     - model at every corner; fault int2_c2_short, caught by model_f3db
       (902.3 Hz and Q 0.674 at typ, while the agreement row still
       passes)
   * - RP-5
     - Counted at the ADC instant and with both in-band terms, the noise is
       near 88 uVrms at fast.
     - serious
     - Counted so, with the retuned counts.
     - noise at every corner (row noise, 100 uVrms; budget 90 uVrms)

Review of the specification as built
------------------------------------

This review visited ss at 1.08 V and 70 C, which lies inside the specified
range and no signoff corner held, the ADC interface and the model's claims.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - At ss, 1.08 V and 70 C both OTA stacks left saturation at full
       swing (PMOS cascodes -46.7 and -45.4 mV, NMOS cascodes -9.0 and
       -20.2 mV), while the documents gave +24.7 mV as the worst margin.
     - serious
     - Tail and cascodes near weak inversion, each replica one finger of
       the device it biases, and the replicas retuned so that tail and
       input pair sit about 10 mV above saturation from 0 to 70 C and the
       cascodes take the rest (headroom_hot.rst). ota_gain at 27 points of
       process, supply and temperature found the least margin at fast, not
       slow: XN1A at 24.7 um levels the NMOS load at ff, 1.08 V, 0 C
       (5.1 mV), the tail at ff, 1.08 V, 70 C (5.2 mV) and the NMOS
       cascode at ss, 1.08 V, 70 C (5.4 mV). 40 mV on each device is out
       of reach at 1.08 V and 70 C, by analysis and three attempts.
     - ota_gain: rows ota_margin at every corner, ota_margin_hot at slow
       and 70 C, ota_margin_fast_cold at fast, 1.08 V and 0 C and
       ota_margin_fast_low_supply at fast and 1.08 V, each 0 mV or more;
       thd_hot at slow and 70 C; make crossings (crossings.rst);
       headroom_each_device on signoff/pending
   * - RC-2
     - INT2 settled in 9.39 us at ss, 1.08 V and 70 C, 9.19 to 9.75 us
       under mismatch, and the settling row read the phase with the
       largest step, not the slowest.
     - serious
     - Every integration phase after the step is held to one band, 0.1 %
       of its integrator's full-scale step, and the slowest is the figure
       (settling_every_phase.rst). OTA2's tail is 20 units, for its gm at
       70 C.
     - step: locked row settling at slow and 0 C, project row
       settling_hot at slow and 70 C
   * - RC-3
     - The datasheet tells the ADC to sample at PHI1's fall, which kicks
       VOUT, and the benches read VOUT from a fixed 2 pF just ahead of the
       edge.
     - serious
     - A SAMPLE strobe from the phase generator (counts 2 to 11, falling on
       an edge that moves no switch, two clocks ahead of PHI1) and the ADC's
       switched sampler as the bench load; every whole-filter figure is read
       from the held value at SAMPLE's fall (adc_sampler.rst). Closed with
       RD-3.
     - phasegen_tb and phasegen_flow (logic_bench, logic_gate_level);
       tones, step, thd, startup and model through the sampler; noise's
       hold term at SAMPLE's fall; tests of kutla.measure.adc_samples
   * - RC-4
     - The model's THD without noise sits 10 to 15 dB below the
       transistors' with no mechanism named, and its time constants are
       about 10 % short at slow.
     - serious
     - Open: the mechanism is to be found by transistor runs and put into
       the model, or the gap printed as a row.
     - model_distortion on signoff/pending
   * - RC-5
     - The noise stretch goal was missed with no recorded attempt, and the
       estimate used n_f = 1 + gm_load/gm_in (1.32) while ota_gain printed
       1.45 to 1.47.
     - serious
     - One n_f, the OTA's white input-referred density in units of
       16 kT/(3 g_m1) from a white plus 1/f fit, computed by one function
       for ota_noise, noise and model (noise_factor.rst). The stretch goal
       stays open.
     - ota_noise and noise at every corner; noise_stretch_goal on
       signoff/pending
   * - minor
     - In power-down IBIAS was shorted to VSSA, so the reference's 100 nA
       kept flowing, and no row gave the supply current in power-down.
     - minor
     - The pin is switched away from the input diode and held at VDDA in
       power-down, where the reference has no headroom (power_down.rst).
     - pd_current at fast, 40 nA or less (error_budget.rst)
   * - minor
     - int1_settle.sp holds INT2's virtual ground with an ideal VCVS and B
       sources.
     - minor
     - None. They stand in the block bench for the next stage, outside the
       IP, so that int1's own row judges int1 alone. Every locked settling
       row runs on the whole filter, which holds no ideal element.
     - settling and settling_hot on the whole filter
   * - minor
     - The step record ends 14 samples after the step, so the corner and DC
       gain are fits, not a settled output.
     - minor
     - None to the record, whose fit residual stays below 0.7 mV. The main
       job's plot carries the fitted response on past the record's end and
       labels it as the fit.
     - step (f3db, dc_gain, q); make main

Review of the worst corner as built
-----------------------------------

This review read the design after the slow and hot rows were added, ran a
start-up at fast, the bias cell with OTA1 at two corners and the OTA bench at
a wider swing, and timed the clock path of a whole-filter run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD-1
     - The input pairs are PMOS, whose card sets the thermal-noise factor
       to 1.85, so n_f is 2.13 to 2.18 where the technique keeps it near 1,
       and the branch factor is 3.9 where C1 was sized for 2.9.
     - serious
     - Both OTAs are NMOS-input telescopic cascodes: the pair, tail and
       NMOS cascodes in deep weak inversion, PMOS loads at large overdrive
       (gm/Id near 7) with the CMFB on part of them, and a bias cell of
       replicas of the new stack. n_f is 1.41 to 1.48 at the locked
       corners, 1.47 at slow and 70 C and 1.48 at fast and 1.08 V
       (CI run of the performance table, doc/notes/nmos_ota.rst). Closed.
     - rows ota1_noise_factor and ota2_noise_factor at every corner, slow
       and hot, fast at 1.08 V (ota_noise, 1.5 or less)
   * - RD-2
     - The margins above saturation are judged at +-0.15 V per side, while
       a full-scale input drives V1 and VOUT to 1.09 times that; at
       ss, 1.08 V, 70 C two cascodes sit 2.7 and 7.0 mV below saturation
       there.
     - serious
     - The OTA bench takes each OTA's swing from benches/swing.inc, which
       kutla/filter.py writes from the l1-norm of the impulse response to
       V1 and to VOUT (0.3266 and 0.3277 V differential), and every gain
       and margin row uses it. Every device keeps 0.5 mV or more at every
       one of 27 points of process, supply and temperature (make
       headroom). The 40 mV per end of the stack holds at 1.2 V and
       above and at 1.08 V and 0 C; at 1.08 V and 35 to 70 C the supply
       does not leave it (doc/notes/headroom_hot.rst). Closed.
     - ota_gain rows ota_margin, ota_margin_hot, ota_margin_fast_cold,
       ota_margin_fast_low_supply and the gain rows; make headroom
   * - RD-3
     - No sample strobe, and the datasheet points the ADC at the edge that
       kicks VOUT.
     - serious
     - As RC-3. At slow and 70 C the sampler's kick is back within 10 uV
       5.4 us after SAMPLE rises, 4.4 us before its fall, and the held value
       equals VOUT before PHI1E's fall within 0.05 uV.
     - as RC-3; step at typ and slow (adc_sampler.rst)
   * - RD-4
     - The estimate leaves out the wideband noise on V1 and VOUT that C2,
       C6 and C4 sample, about 26 uVrms in quadrature by hand, and sums the
       correlated parts of one OTA's noise in power.
     - serious
     - Open: every sampled node counted once at its sampling instant, the
       correlated parts summed as amplitudes, and a transient-noise check
       of one integrator.
     - noise at every corner; noise_estimate_complete on signoff/pending
   * - RD-5
     - The whole CI run cost 13,721 CPU s, which two cores cannot finish in
       CI's 120 minutes; every CLK edge broke the time step, although the
       switches move at 10 edges a period.
     - serious
     - The bench clock is an XSPICE square, whose edges are temporary
       breakpoints, with no load on it, and the whole-filter decks run at a
       charge tolerance of the largest capacitors (chgtol 1e-12). At typ
       the counts fell by 65 to 75 % and every figure stayed within its
       tolerance; a whole-filter run takes 89 CPU s per simulated ms
       against 264, and a whole CI run of these sources 7,531 CPU s and
       27 min on 8 cores (cpu_time.rst).
     - rusage of tones, step and thd before and after at typ; the CPU of
       the whole CI run (cpu_time.rst)
   * - minor
     - cm_error is 9.62 mV at fast against 10 mV, with no mismatch run
       behind it.
     - minor
     - With the NMOS-input OTAs cm_error is 5.85 mV at fast, 1.71 at
       typ and 0.60 at slow (CI run of the performance table). A start-up
       over 8 fixed-seed mismatch samples at typ and at fast is recorded in
       doc/notes/startup_mismatch.rst: the common mode strays up to 27.8 mV
       there, which stays open on signoff/pending (cm_error_mismatch).
       Closed for the nominal margin.
     - startup (row cm_error); make startup_mismatch
   * - minor
     - bias_start.sp loads VICM with 57 pF where RST ties about 72 pF to it
       at wcs, and the whole-filter start-up at slow ends with RST.
     - minor
     - The bias bench loads VICM with the CA and CB arrays of both
       integrators from caparray.spice, at the corner's MIM (since
       9f7e559; the CI run of the performance table still had 57 pF and
       gave the same figures, since vbp_load settles last), and the bias
       cell settles 49.2 us or more before RST falls at every corner and
       at slow and 70 C. Closed.
     - bias_start (rows bias_start, bias_ready, bias_ready_hot)
   * - cleared
     - The bias replicas track the stack over temperature; settling is
       judged on every phase; power-down parks every line; one n_f
       definition serves the estimate, the budget and the model.
     - none
     - None needed.
     - ota_gain at 27 points (headroom_hot.rst); step; pd_current; noise
