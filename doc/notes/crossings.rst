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

All figures below come from the schematic (the bias and clkdrv cells and
the OTA, switch and capacitor netlists of spice/) and from one `make
crossings` run, unless a line names another run. CPU is user plus system
time of each `signoff sim`.

Crossings
---------

======================  =======  ======  =====  ===============  ====
Crossing                Process  Supply  Temp.  Res. and cap.    HBT
======================  =======  ======  =====  ===============  ====
slow_cold               ss       1.08 V  0 C    wcs              wcs
slow_hot                ss       1.08 V  70 C   wcs              wcs
fast_cold               ff       1.32 V  0 C    bcs              bcs
fast_hot_low            ff       1.08 V  70 C   bcs              bcs
slow_small_passives     ss       1.08 V  70 C   bcs              wcs
fast_large_passives     ff       1.08 V  70 C   wcs              bcs
======================  =======  ======  =====  ===============  ====

The two crossings of passives against transistors take the supply and
temperature where each does most harm:

- Slow transistors with small capacitors are taken at 1.08 V and 70 C. The
  sampled kT/C terms are largest with small capacitors and hot, and the
  OTA stack has its least headroom at the low supply and hot. The switch
  time constant is 7 % larger at 0 C (0.097 us against 0.091 us), which is
  still well below that of slow_cold (0.118 us).
- Fast transistors with large capacitors are taken at 1.08 V and 70 C. VICM
  then leaves the top-plate switches their weakest drive (DR-10) while the
  largest units load them. At 1.32 V the time constant is 0.040 us against
  0.059 us, and 0 C gives the same 0.059 us.

These comparisons come from one `signoff sim` of tgate_rc at both passive
crossings with the supply at 1.08 and 1.32 V and the temperature at 0 and
70 C (8 runs, 5.4 s of CPU in all).

ota_gain
--------

Gain, gm, noise factor and currents, OTA1 / OTA2. A0 swing is the worse end
of +-0.15 V per side, against the budget of 50 dB at every crossing.

===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======
Crossing             A0 mid (dB)  A0 swing (dB)  gm (uS)      n_f          tail (uA)    bias (uA)  VICM (V)  CPU (s)
===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======
slow_cold            73.1 / 73.9  71.5 / 72.2    15.5 / 27.9  1.45 / 1.45  1.00 / 1.79  0.400      0.568     9.3
slow_hot             70.9 / 71.4  59.4 / 59.2    12.5 / 22.4  1.47 / 1.47  1.00 / 1.79  0.400      0.597     6.1
fast_cold            73.9 / 74.7  73.3 / 74.2    15.6 / 28.0  1.45 / 1.45  1.00 / 1.79  0.401      0.911     4.2
fast_hot_low         70.0 / 70.6  61.5 / 61.5    12.4 / 22.3  1.47 / 1.47  0.99 / 1.78  0.399      0.703     3.8
slow_small_passives  70.9 / 71.4  59.4 / 59.2    12.5 / 22.4  1.47 / 1.47  1.00 / 1.79  0.400      0.597     5.5
fast_large_passives  70.0 / 70.6  61.5 / 61.5    12.4 / 22.3  1.47 / 1.47  0.99 / 1.78  0.399      0.703     4.3
===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======

Margins above saturation (Vds minus Vdsat, mV) at the swing ends. The low
and high ends are mirror images in these runs, which have no mismatch, so
one is shown. Top is the worst of tail, input pair and PMOS cascode, bottom
the worst of NMOS cascode and load.

===================  ====  ====  ====  =========  =========  ====  =====  ======
Crossing             OTA   tail  pair  PMOS cas.  NMOS cas.  load  top    bottom
===================  ====  ====  ====  =========  =========  ====  =====  ======
slow_cold            OTA1  20.6  23.0  20.1       64.8       28.7  20.1   28.7
slow_cold            OTA2  20.6  21.6  21.3       53.6       39.8  20.6   39.8
slow_hot             OTA1  25.1  16.8  -51.7      -9.5       38.5  -51.7  -9.5
slow_hot             OTA2  25.1  15.3  -50.4      -20.6      49.4  -50.4  -20.6
fast_cold            OTA1  14.9  15.2  155.1      198.5      20.1  14.9   20.1
fast_cold            OTA2  14.9  12.8  157.4      189.6      28.9  12.8   28.9
fast_hot_low         OTA1  18.1  9.2   -34.1      8.6        26.2  -34.1  8.6
fast_hot_low         OTA2  18.0  6.7   -31.7      -0.5       35.1  -31.7  -0.5
slow_small_passives  OTA1  25.1  16.8  -51.7      -9.5       38.5  -51.7  -9.5
slow_small_passives  OTA2  25.1  15.3  -50.4      -20.6      49.4  -50.4  -20.6
fast_large_passives  OTA1  18.1  9.2   -34.1      8.6        26.2  -34.1  8.6
fast_large_passives  OTA2  18.0  6.7   -31.7      -0.5       35.1  -31.7  -0.5
===================  ====  ====  ====  =========  =========  ====  =====  ======

The top of the stack keeps 20.1 mV at slow_cold, short of the 40 mV aim,
and cannot be in saturation at 1.08 V and 70 C. input_pair_headroom.rst
gives the arithmetic. The gain holds the budget everywhere, 59.2 dB at
worst (slow_hot).

tgate_rc
--------

The bench measures one cap_cmim unit (11.5 um square) at the corner from
its AC current and multiplies it by the unit counts (C1 = C4 = 10, C6 = 20,
C2 = 21). The budget is 0.15 us for C2, the largest branch.

===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======
Crossing             unit (fF)  VICM (V)  R at VCM (kOhm)  R at VICM (kOhm)  tau C1 (us)  tau C6 (us)  tau C2 (us)  CPU (s)
===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======
slow_cold            220.0      0.568     12.70            12.90             0.056        0.113        0.118        2.2
slow_hot             220.1      0.597     12.07            11.86             0.053        0.105        0.111        2.1
fast_cold            180.4      0.910     3.76             4.27              0.014        0.029        0.030        1.8
fast_hot_low         180.4      0.702     6.38             6.43              0.023        0.046        0.049        1.7
slow_small_passives  180.4      0.597     12.07            11.86             0.043        0.086        0.091        2.3
fast_large_passives  220.1      0.702     6.38             6.43              0.028        0.056        0.059        2.0
===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======

bias_start
----------

Start-up from zero current after PD release, with both OTAs on the bias
lines, against 60 us. bias is the supply current of the bias cell with the
VICM replica, budgeted at 0.6 uA.

===================  =============  ========  =========  =======
Crossing             start-up (us)  VICM (V)  bias (uA)  CPU (s)
===================  =============  ========  =========  =======
slow_cold            32.8           0.568     0.400      3.6
slow_hot             33.7           0.597     0.399      3.6
fast_cold            24.6           0.911     0.400      4.0
fast_hot_low         22.4           0.703     0.398      5.1
slow_small_passives  30.9           0.597     0.399      4.0
fast_large_passives  24.4           0.703     0.398      3.6
===================  =============  ========  =========  =======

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
slow_cold            4.20       0.32       31.252       13.67      1.954     0.975       63.53     0.039        17.7
slow_hot             4.38       0.28       31.248       13.67      1.953     0.976       63.53     0.039        15.4
fast_cold            1.69       0.09       31.249       13.67      1.954     0.975       63.53     0.046        16.3
fast_hot_low         2.39       0.17       31.250       13.67      1.952     0.976       63.53     0.044        18.7
slow_small_passives  3.71       0.23       31.251       13.67      1.952     0.977       63.53     0.034        16.6
fast_large_passives  2.78       0.16       31.250       13.67      1.952     0.975       63.53     0.050        14.0
===================  =========  =========  ===========  =========  ========  ==========  ========  ===========  =======

Cases for project rows
----------------------

Every budget holds at every crossing. These cases read worst away from the
signoff corners and are proposed as project rows, each with its `at`:

- ota1_gain_swing and ota2_gain_swing at slow with temp = 70 (ss, 1.08 V,
  70 C), the lowest swing gain (59.2 dB).
- bias_start at slow with temp = 70, where the step control failed before.
- switch_tau at fast with vdd = 1.08 (DR-10), 0.049 us with bcs passives.
- clock_edges at slow with temp = 70, the slowest edge (4.38 ns).

Not run
-------

loops is in the configuration but was not run at the crossings, since the
whole-filter schematic is still changing. `make crossings
CROSSING_BENCHES=loops` runs it, after `make layout` for the drawn int1.
