Settling judged on every phase
==============================

Settling used to be judged on one integration phase, the one with the
largest step, against 0.1 % of that phase's own step. A later phase with a
smaller step but a slower path to its settled value was never looked at.

Method
------

Every integration phase after the input step is now judged, and the figure
of each integrator is its slowest phase.

- In the filter's step record, a phase counts if it starts after the input
  step lands, which is when the differential input first comes within 10 %
  of the step from its final level. In int1_settle, every phase after the
  fall of RST counts.
- Every phase of an integrator is held to one band, 0.1 % of that
  integrator's full-scale step. This is 78.95 uV for INT1 and 53.63 uV for
  INT2 (``kutla.filter.full_scale_steps`` of the unit counts for 0.6 V), and
  0.1 % of (a1 + a4) 0.3 V for INT1 alone.
- A phase still ends at the fall of its early phase, and its settled value
  is still extrapolated from its tail. Its settle time is the time from its
  rising edge after which it stays within the band of that value.
- Only a phase that never leaves the band settles in 0 us. A phase whose
  net step (settled value less the value at the rising edge) is inside the
  band but whose path leaves it is timed like any other.
- A phase still moving at its end fails the record, as does a phase that
  ends outside its band or a record with no whole phase after the step. The
  error names the phase by its start.

The step post prints ``settle_int1_us`` and ``settle_int2_us`` with
``step_int1_mv`` and ``step_int2_mv``, the step of the slowest phase, and
``settle_us`` twice for the settling row. ``step_share`` is still the
largest step of each integrator over its full-scale step. int1_settle prints
``settle_us``, ``step_mv`` and ``step_share`` in the same way. The step post
also prints ``offset_mv``, the differential output offset at DC that the
step fit implies (its constant term over 1 - a1 - a2).

Figures
-------

We ran the post on three step bench records of commit 733f6d6. Each is of
the schematic with int1 extracted (capacitance only), with int2, bias and
clkdrv on the schematic and the phase generator co-simulated. The "before"
rows are the old post on the same record.

.. list-table::
   :header-rows: 1

   * - Record
     - settle_int1_us (step_int1_mv)
     - settle_int2_us (step_int2_mv)
     - step_share
     - offset_mv
   * - typ, reltol 1e-4, before
     - 5.1471 (78.397)
     - 7.4701 (53.171)
     - 0.9930, 0.9914
     -
   * - typ, reltol 1e-4
     - 6.8576 (21.845)
     - 7.5929 (46.284)
     - 0.9930, 0.9914
     - -0.0008
   * - slow, reltol 1e-5, before
     - 5.2975 (78.409)
     - 7.7051 (53.177)
     - 0.9932, 0.9915
     -
   * - slow, reltol 1e-5
     - 7.1629 (27.393)
     - 7.8317 (46.288)
     - 0.9932, 0.9915
     - 0.0101
   * - slow at 70 C, reltol 1e-5, before
     - 6.4606 (78.377)
     - 9.3939 (53.161)
     - 0.9928, 0.9912
     -
   * - slow at 70 C, reltol 1e-5
     - 8.5721 (21.854)
     - 9.5362 (46.275)
     - 0.9928, 0.9912
     - -0.1545

Held to a fixed band, INT1 settles more slowly as its step shrinks. At slow
the first phase after the step (78.4 mV) takes 5.29 us, and the phase with
27.4 mV takes 7.16 us. The first phase, the only one judged before, is the
fastest INT1 phase in all three records. The record ends 0.44 ms after the
step, before the filter has settled. The settle times have turned down by
then, but a longer record could hold a slower phase.

The typical record runs at reltol 1e-4, which the deck keeps above 1.1 V.
This is coarse against bands of 54 and 79 uV. The settling row is judged at
slow only, where the deck sets 1e-5.

Phases that step by less than the band
--------------------------------------

A phase's net step says little about its path, which follows the charge
that each branch carries. The phases before the input step show it. At
slow, the INT1 phase at 522.6 us nets -2.73 mV on its way to the -0.3 V
level, but inside the phase V1 moves up to 123 mV from where it settles and
returns to the band only after 6.91 us. The same phase nets -2.76 mV, moves
134 mV and takes 6.61 us at typ, and nets -2.72 mV, moves 127 mV and takes
8.32 us at slow and 70 C. So a phase counts as settled from its rising edge
only where it never leaves the band, and a small net step is timed by its
path. No phase after the step in these records stepped by less than its
band, so this choice did not change any figure above.
