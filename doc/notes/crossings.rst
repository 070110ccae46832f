Crossings of the block benches
==============================

The signoff corners hold supply and temperature together (slow is 1.08 V and
0 C, fast 1.32 V and 70 C). The supply may be 1.08 to 1.32 V at any
temperature from 0 to 70 C, so each block's shortest bench also runs once,
outside CI, at the crossings that these ranges allow. They are corners of
their own in crossings/kutla_biquad_crossings.toml, which holds the same
cells and benches as the signoff configuration and no rows. `make crossings`
runs every block bench at every crossing with `signoff sim`, one thread a
run, into build/crossings/, and prints each run's figures and CPU time.

The block benches run on the schematic (the bias and clkdrv cells and the
OTA, switch and capacitor netlists of spice/); loops runs on the whole
filter with int1 extracted from the drawn layout. The figures below come
from the `make crossings` run of 2026-12-26 on commit 99353ec (the
NMOS-input OTAs and their bias cell), unless a line names another run. It
took 312 s of CPU for the five block benches (clkdrv_edges 103 s, ota_noise
82 s, ota_gain 77 s, bias_start 35 s, tgate_rc 15 s), one run at a time.
loops was not part of that run; its table is from the run of efbc3f4 with
the PMOS-input OTAs and stands until it is run again. CPU is user plus
system time of each `signoff sim`, one thread a run.

Crossings
---------

======================  =======  ======  =====  ===============  ====
Crossing                Process  Supply  Temp.  Res. and cap.    HBT
======================  =======  ======  =====  ===============  ====
slow_cold               ss       1.08 V  0 C    wcs              wcs
slow_hot                ss       1.08 V  70 C   wcs              wcs
fast_cold               ff       1.32 V  0 C    bcs              bcs
fast_cold_low           ff       1.08 V  0 C    bcs              bcs
fast_hot_low            ff       1.08 V  70 C   bcs              bcs
slow_small_passives     ss       1.08 V  70 C   bcs              wcs
fast_large_passives     ff       1.08 V  70 C   wcs              bcs
======================  =======  ======  =====  ===============  ====

fast_cold_low joined the others when ota_gain at 27 points of process,
supply and temperature found the PMOS-input OTAs' NMOS loads with their
least margin there; the NMOS-input OTAs' PMOS loads have theirs there too
(headroom_hot.rst). The two crossings of passives against transistors
take the supply and temperature where each does most harm:

- Slow transistors with small capacitors are taken at 1.08 V and 70 C. The
  sampled kT/C terms are largest with small capacitors and hot, and the
  OTA stack's NMOS cascode has its least margin at slow, 1.08 V and hot.
  The switch time constant of C2 is 11 % larger at 0 C (0.104 us against
  0.093 us), which is still below that of slow_cold (0.126 us).
- Fast transistors with large capacitors are taken at 1.08 V and 70 C. With
  the PMOS-input OTAs VICM then left the top-plate switches their weakest
  drive (DR-10) while the largest units load them; with the NMOS-input
  OTAs VICM sits near 0.19 V there and the VCM switches set the figure. At 1.32 V the time constant of C2 is 0.040 us
  against 0.060 us, and 0 C gives the same 0.060 us.

These comparisons come from one `signoff sim` of tgate_rc at both passive
crossings with the supply at 1.08 and 1.32 V and the temperature at 0 and
70 C (8 runs on commit efbc3f4, 5.3 s of CPU in all).

ota_gain
--------

Gain, gm, noise factor and currents, OTA1 / OTA2. A0 swing is the worse end
of each OTA's full-scale swing (benches/swing.inc), against the budget of
50 dB at every crossing. n_f is the OTA's white input-referred density in
units of 16 kT/(3 g_m1), from the ota_noise post of the same deck
(noise_factor.rst); the CPU column is ota_gain's, and ota_noise took 10.5
to 12.5 s a run.

===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======
Crossing             A0 mid (dB)  A0 swing (dB)  gm (uS)      n_f          tail (uA)    bias (uA)  VICM (V)  CPU (s)
===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======
slow_cold            61.6 / 61.6  61.4 / 61.4    16.2 / 32.4  1.41 / 1.41  0.98 / 1.97  0.549      0.306     9.0
slow_hot             57.6 / 57.6  56.0 / 56.0    12.9 / 25.8  1.47 / 1.47  0.99 / 1.97  0.538      0.262     11.1
fast_cold            64.6 / 64.6  64.2 / 64.2    16.4 / 32.8  1.42 / 1.42  0.99 / 1.98  0.623      0.241     10.6
fast_cold_low        62.9 / 62.9  62.6 / 62.6    16.3 / 32.7  1.42 / 1.42  0.99 / 1.98  0.569      0.235     10.5
fast_hot_low         59.0 / 59.0  57.0 / 57.0    13.1 / 26.1  1.48 / 1.48  1.00 / 1.99  0.549      0.188     11.7
slow_small_passives  57.6 / 57.6  56.0 / 56.0    12.9 / 25.8  1.47 / 1.47  0.99 / 1.97  0.538      0.262     12.3
fast_large_passives  59.0 / 59.0  57.0 / 57.0    13.1 / 26.1  1.48 / 1.48  1.00 / 1.99  0.549      0.188     11.3
===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======

Margins above saturation (Vds minus Vdsat, mV) at the swing ends, the worst
of both OTAs and both ends, and the sum over each end of the stack, bottom
(tail, input pair and NMOS cascode) and top (PMOS cascode and load).

===================  ====  ====  =========  =========  ====  ======  =====
Crossing             tail  pair  NMOS cas.  PMOS cas.  load  bottom  top
===================  ====  ====  =========  =========  ====  ======  =====
slow_cold            3.4   5.9   70.7       64.2       0.7   80.0    64.9
slow_hot             2.2   1.4   5.2        0.8        4.0   8.8     4.9
fast_cold            10.2  12.4  175.7      175.0      12.4  198.4   187.4
fast_cold_low        5.2   7.7   65.3       66.5       0.5   78.3    67.0
fast_hot_low         2.2   3.4   1.4        4.3        4.2   7.0     8.5
slow_small_passives  2.2   1.4   5.2        0.8        4.0   8.8     4.9
fast_large_passives  2.2   3.4   1.4        4.3        4.2   7.0     8.5
===================  ====  ====  =========  =========  ====  ======  =====

Every device stays in saturation at every crossing. The least margins lie
at fast_cold_low (the PMOS load, 0.5 mV) and slow_hot (the PMOS cascode,
0.8 mV), and the 27-point sweep of headroom_hot.rst finds none below
0.53 mV. The plan's 40 mV per end holds at the crossings at 1.32 V and at
0 C, and not at 1.08 V and 70 C (signoff/pending, headroom_end_sum). The
two crossings of passives repeat slow_hot and fast_hot_low, because
ota_gain holds no capacitor that the corner moves.

tgate_rc
--------

The bench measures one cap_cmim unit (11.5 um square) at the corner from
its AC current and multiplies it by the unit counts (C1 = C4 = 10, C6 = 20,
C2 = 21). The budget is 0.15 us for C2, the largest branch.

===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======
Crossing             unit (fF)  VICM (V)  R at VCM (kOhm)  R at VICM (kOhm)  tau C1 (us)  tau C6 (us)  tau C2 (us)  CPU (s)
===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======
slow_cold            220.0      0.307     12.70            3.50              0.036        0.071        0.075        2.1
slow_hot             220.1      0.262     12.07            3.93              0.035        0.070        0.074        2.3
fast_cold            180.4      0.241     3.76             1.67              0.010        0.020        0.021        2.2
fast_cold_low        180.4      0.235     6.47             2.22              0.016        0.031        0.033        2.1
fast_hot_low         180.4      0.188     6.38             2.71              0.016        0.033        0.034        2.1
slow_small_passives  180.4      0.262     12.07            3.93              0.029        0.058        0.061        2.2
fast_large_passives  220.1      0.188     6.38             2.71              0.020        0.040        0.042        2.2
===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======

With VICM from the NMOS replica the switches at VICM have the stronger
drive, and slow_cold sets the largest time constant (0.075 us for C2).

bias_start
----------

Start-up from zero current after PD release, with both OTAs on the bias
lines, against 60 us; ready is the time from the settled bias to RST's
fall, against 10 us. bias is the supply current of the bias cell, budgeted
at 0.55 uA. In the run of 99353ec the bench still loaded VICM with a 57 pF
capacitor; since 9f7e559 it carries the CA and CB arrays of both
integrators, and `signoff sim` of bias_start on 9f7e559 gave 12.1 and
13.3 us at slow and at slow and 70 C, as slow_cold and slow_hot below,
because vbp_load, not VICM, settles last.

===================  =============  ==============  ========  =========  =======
Crossing             start-up (us)  ready (us)      VICM (V)  bias (uA)  CPU (s)
===================  =============  ==============  ========  =========  =======
slow_cold            12.1           50.4            0.306     0.549      5.1
slow_hot             13.3           49.2            0.262     0.538      5.2
fast_cold            8.3            54.2            0.241     0.623      5.3
fast_cold_low        9.2            53.3            0.235     0.568      4.8
fast_hot_low         11.2           51.3            0.188     0.549      5.0
slow_small_passives  11.7           50.8            0.262     0.538      5.2
fast_large_passives  12.5           50.0            0.188     0.549      4.5
===================  =============  ==============  ========  =========  =======

Before the fixes of the PMOS-input bias cell, two runs of `signoff sim`
failed:

- slow_hot stopped on the PD edge with 'timestep too small' (previous bench
  and bias cell, 1.95 s of CPU). See bias_start_step.rst.
- slow_cold read 62.52 us with the bias change and the bench without the
  OTA loads (2.9 s of CPU). See bias_start_load.rst.

clkdrv_edges
------------

The worst 10-90 % edge into 24 gates and 0.1 pF per line, against 20 ns,
and the skew of each true output against its complement at both edges of
every line. PD is asserted again at 166 us so that RST shows its rising
edge too. The clock drivers did not change with the OTAs, and the run of
99353ec gave the same edges and skews as the table below (4.20 ns and
0.32 ns at slow_cold). Each output now passes two stages (see the generated
spice/clkdrv.spice). With a complement that took one inverter more, the
skew read 0.96 ns at slow.

===================  =========  =========  ===========  =========  ========  ==========  ========  ===========  =======
Crossing             edge (ns)  skew (ns)  period (us)  PHI1 (us)  gap (us)  early (us)  RST (us)  driver (uA)  CPU (s)
===================  =========  =========  ===========  =========  ========  ==========  ========  ===========  =======
slow_cold            4.20       0.32       31.252       13.67      1.954     0.975       63.53     0.039        11.6
slow_hot             4.38       0.28       31.248       13.67      1.953     0.976       63.53     0.039        11.8
fast_cold            1.69       0.09       31.249       13.67      1.954     0.975       63.53     0.046        12.1
fast_cold_low        2.27       0.20       31.251       13.67      1.953     0.975       63.53     0.036        12.0
fast_hot_low         2.39       0.17       31.250       13.67      1.952     0.976       63.53     0.044        12.0
slow_small_passives  3.71       0.23       31.251       13.67      1.952     0.977       63.53     0.034        12.1
fast_large_passives  2.78       0.16       31.250       13.67      1.952     0.975       63.53     0.050        12.0
===================  =========  =========  ===========  =========  ========  ==========  ========  ===========  =======

loops
-----

The whole filter with int1 extracted from the drawn layout: a reference
transient, then the loop gain of each integrator's differential and
common-mode loop frozen in each of the six states (PHI1, PHI2, both gaps,
and PHI1 and PHI2 with the early phase low), 12 margins of each kind. The
out CM error is the largest distance of an integrator's output common mode
from VCM in the reference transient at the end of any state. The
specification asks for 60 degrees on the differential margins and 45 on
the common-mode margins.

===================  ==============  =========  ==============  =========  =================  =======
Crossing             worst DM (deg)  where      worst CM (deg)  where      out CM error (mV)  CPU (s)
===================  ==============  =========  ==============  =========  =================  =======
slow_cold            85.69           int1 gap1  83.86           int1 gap1  0.37               76.4
slow_hot             86.07           int1 gap1  84.02           int1 gap1  0.43               76.1
fast_cold            85.49           int1 gap1  83.70           int1 gap1  0.89               82.1
fast_cold_low        85.49           int1 gap1  83.75           int1 gap1  0.84               78.0
fast_hot_low         85.94           int1 gap1  83.89           int1 gap1  1.18               78.2
slow_small_passives  85.88           int1 gap1  84.31           int1 gap1  0.48               78.3
fast_large_passives  86.12           int1 gap1  83.60           int1 gap1  1.21               76.2
===================  ==============  =========  ==============  =========  =================  =======

The largest output common-mode error is INT2's, at the end of gap1 or (at
fast_hot_low and fast_large_passives) of PHI2. The first two runs and
clkdrv_edges ran beside the other block benches, the last five side by
side; the spread of CPU time is 8 %.

The CMFB fix that brought INT1's output common mode at fast_hot_low from
16 mV above VCM to within 1.3 mV of it is in cmfb_offset.rst.

Cases for project rows
----------------------

Every budget holds at every crossing. These cases read worst away from the
signoff corners and are project rows of signoff/kutla_biquad.toml, each
with its `at`:

- ota1_gain_swing_hot and ota2_gain_swing_hot at slow with temp = 70 (ss,
  1.08 V, 70 C), 67.0 dB here; the lowest swing gain of the crossings is
  66.4 dB at fast_hot_low, which no row holds.
- ota_margin_hot at slow with temp = 70 (NMOS cascode, 5.4 mV),
  ota_margin_fast_cold at fast with temp = 0 and vdd = 1.08 (NMOS load,
  5.1 mV) and ota_margin_fast_low_supply at fast with vdd = 1.08 (tail,
  5.2 mV), each 0 mV or more; ota_margin holds the three signoff corners.
- settling_hot and thd_hot at slow with temp = 70, on the whole filter.
- bias_start_hot at slow with temp = 70, where the step control failed
  before.
- switch_tau_low_supply at fast with vdd = 1.08 (DR-10), 0.049 us with bcs
  passives.
- clock_edges_hot at slow with temp = 70, the slowest edge (4.38 ns).

No loops case is a row: the worst margins at the crossings (85.49 and
83.60 degrees) sit 25 and 38 degrees above the specification.
