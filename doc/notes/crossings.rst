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
filter with int1 extracted from the drawn layout. All figures below come
from the `make crossings` run of 2026-12-25 on commit efbc3f4 (XN1A at
24.7 um, the ota_gain bench with its bias hold), unless a line names
another run. It took 766 s of CPU in all (loops 545 s, clkdrv_edges 84 s,
ota_noise 53 s, ota_gain 50 s, bias_start 23 s, tgate_rc 10 s), with the
benches in three groups side by side and the last five loops runs five at
a time. CPU is user plus system time of each `signoff sim`, one thread a
run.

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
supply and temperature found the OTAs' NMOS loads with their least margin
there (headroom_hot.rst). The two crossings of passives against transistors
take the supply and temperature where each does most harm:

- Slow transistors with small capacitors are taken at 1.08 V and 70 C. The
  sampled kT/C terms are largest with small capacitors and hot, and the
  OTA stack's NMOS cascode has its least margin at slow, 1.08 V and hot.
  The switch time constant of C2 is 11 % larger at 0 C (0.104 us against
  0.093 us), which is still below that of slow_cold (0.126 us).
- Fast transistors with large capacitors are taken at 1.08 V and 70 C. VICM
  then leaves the top-plate switches their weakest drive (DR-10) while the
  largest units load them. At 1.32 V the time constant of C2 is 0.040 us
  against 0.060 us, and 0 C gives the same 0.060 us.

These comparisons come from one `signoff sim` of tgate_rc at both passive
crossings with the supply at 1.08 and 1.32 V and the temperature at 0 and
70 C (8 runs on commit efbc3f4, 5.3 s of CPU in all).

ota_gain
--------

Gain, gm, noise factor and currents, OTA1 / OTA2. A0 swing is the worse end
of +-0.15 V per side, against the budget of 50 dB at every crossing. n_f
is the OTA's white input-referred density in units of 16 kT/(3 g_m1), from
the ota_noise post of the same deck (noise_factor.rst); the CPU column is
ota_gain's, and ota_noise took 6.1 to 10.6 s a run.

===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======
Crossing             A0 mid (dB)  A0 swing (dB)  gm (uS)      n_f          tail (uA)    bias (uA)  VICM (V)  CPU (s)
===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======
slow_cold            71.1 / 71.1  70.5 / 70.5    15.5 / 31.0  2.14 / 2.14  1.00 / 1.99  0.400      0.607     5.7
slow_hot             69.4 / 69.4  67.0 / 67.0    12.5 / 24.9  2.17 / 2.17  1.00 / 1.99  0.400      0.643     5.9
fast_cold            71.2 / 71.2  70.7 / 70.7    15.6 / 31.1  2.15 / 2.15  1.00 / 2.00  0.401      0.946     9.8
fast_cold_low        69.1 / 69.1  68.4 / 68.4    15.6 / 31.1  2.15 / 2.15  1.00 / 1.99  0.401      0.706     10.1
fast_hot_low         68.2 / 68.2  66.4 / 66.4    12.5 / 24.9  2.18 / 2.18  0.99 / 1.99  0.401      0.744     6.5
slow_small_passives  69.4 / 69.4  67.0 / 67.0    12.5 / 24.9  2.17 / 2.17  1.00 / 1.99  0.400      0.643     5.8
fast_large_passives  68.2 / 68.2  66.4 / 66.4    12.5 / 24.9  2.18 / 2.18  0.99 / 1.99  0.401      0.744     6.6
===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======

Margins above saturation (Vds minus Vdsat, mV) at the swing ends. The two
OTAs share their device sizes and densities, and the low and high ends are
mirror images in these runs, which have no mismatch, so one line per
crossing holds both OTAs and both ends. Top is the worst of tail, input
pair and PMOS cascode, bottom the worst of NMOS cascode and load.

===================  ====  ====  =========  =========  ====  =====  ======
Crossing             tail  pair  PMOS cas.  NMOS cas.  load  top    bottom
===================  ====  ====  =========  =========  ====  =====  ======
slow_cold            10.6  11.3  80.3       79.2       18.7  10.6   18.7
slow_hot             9.7   11.8  10.0       5.4        28.9  9.7    5.4
fast_cold            7.4   8.4   204.4      213.0      8.8   7.4    8.8
fast_cold_low        7.3   7.9   85.0       96.5       5.1   7.3    5.1
fast_hot_low         5.2   8.8   15.7       23.6       15.3  5.2    15.3
slow_small_passives  9.7   11.8  10.0       5.4        28.9  9.7    5.4
fast_large_passives  5.2   8.8   15.7       23.6       15.3  5.2    15.3
===================  ====  ====  =========  =========  ====  =====  ======

Every device stays in saturation at every crossing. The least margins lie
at fast, not at slow: the NMOS load at fast_cold_low (5.1 mV) and the tail
at fast_hot_low (5.2 mV), with the NMOS cascode at slow_hot (5.4 mV) close
behind; XN1A's length sets the first and the last level with each other
(headroom_hot.rst). The 27-point sweep of ota_gain in headroom_hot.rst
finds no point below these. 40 mV on each device stays out of reach and
is listed on signoff/pending as headroom_each_device. The two crossings of
passives repeat slow_hot and fast_hot_low, because ota_gain holds no
capacitor that the corner moves.

tgate_rc
--------

The bench measures one cap_cmim unit (11.5 um square) at the corner from
its AC current and multiplies it by the unit counts (C1 = C4 = 10, C6 = 20,
C2 = 21). The budget is 0.15 us for C2, the largest branch.

===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======
Crossing             unit (fF)  VICM (V)  R at VCM (kOhm)  R at VICM (kOhm)  tau C1 (us)  tau C6 (us)  tau C2 (us)  CPU (s)
===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======
slow_cold            220.0      0.607     12.70            14.64             0.060        0.120        0.126        1.5
slow_hot             220.1      0.642     12.07            12.51             0.054        0.108        0.114        1.4
fast_cold            180.4      0.945     3.76             4.33              0.015        0.029        0.031        1.5
fast_cold_low        180.4      0.705     6.47             6.53              0.023        0.047        0.049        1.4
fast_hot_low         180.4      0.744     6.38             6.50              0.023        0.046        0.049        1.5
slow_small_passives  180.4      0.642     12.07            12.51             0.044        0.089        0.093        1.5
fast_large_passives  220.1      0.744     6.38             6.50              0.028        0.057        0.060        1.5
===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======

bias_start
----------

Start-up from zero current after PD release, with both OTAs on the bias
lines, against 60 us. bias is the supply current of the bias cell with the
VICM replica, budgeted at 0.6 uA.

===================  =============  ========  =========  =======
Crossing             start-up (us)  VICM (V)  bias (uA)  CPU (s)
===================  =============  ========  =========  =======
slow_cold            34.3           0.607     0.400      3.3
slow_hot             32.2           0.643     0.400      3.2
fast_cold            24.1           0.946     0.400      3.3
fast_cold_low        24.6           0.706     0.400      3.2
fast_hot_low         20.5           0.744     0.400      3.3
slow_small_passives  29.9           0.643     0.400      3.3
fast_large_passives  21.9           0.744     0.400      3.3
===================  =============  ========  =========  =======

The start-up is 2 us shorter at slow_cold than with the 4u/4u tail units
(36.4 us), whose replicas held more gate charge.

Before the fixes, two runs of `signoff sim` failed:

- slow_hot stopped on the PD edge with 'timestep too small' (previous bench
  and bias cell, 1.95 s of CPU). See bias_start_step.rst.
- slow_cold read 62.52 us with the bias change and the bench without the
  OTA loads (2.9 s of CPU). See bias_start_load.rst.

clkdrv_edges
------------

The worst 10-90 % edge into 24 gates and 0.1 pF per line, against 20 ns,
and the skew of each true output against its complement at both edges of
every line. PD is asserted again at 166 us so that RST shows its rising
edge too. Each output now passes two stages (see the generated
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
