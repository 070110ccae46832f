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
from the `make crossings` runs of 2026-12-25 on the tail units of 4u/4u and
the retuned counts, unless a line names another run. CPU is user plus
system time of each `signoff sim`, one thread a run.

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
slow_cold            73.4 / 74.2  72.2 / 72.9    15.6 / 28.0  1.45 / 1.45  1.00 / 1.79  0.400      0.579     5.7
slow_hot             71.3 / 71.9  61.9 / 61.6    12.5 / 22.5  1.47 / 1.47  1.00 / 1.79  0.399      0.609     6.7
fast_cold            74.1 / 75.0  73.6 / 74.5    15.6 / 28.1  1.45 / 1.45  1.00 / 1.79  0.400      0.920     6.5
fast_hot_low         70.4 / 71.1  63.6 / 63.7    12.4 / 22.3  1.47 / 1.47  0.99 / 1.78  0.399      0.714     1.9
slow_small_passives  71.3 / 71.9  61.9 / 61.6    12.5 / 22.5  1.47 / 1.47  1.00 / 1.79  0.399      0.609     6.1
fast_large_passives  70.4 / 71.1  63.6 / 63.7    12.4 / 22.3  1.47 / 1.47  0.99 / 1.78  0.399      0.714     1.6
===================  ===========  =============  ===========  ===========  ===========  =========  ========  =======

Margins above saturation (Vds minus Vdsat, mV) at the swing ends. The low
and high ends are mirror images in these runs, which have no mismatch, so
one is shown. Top is the worst of tail, input pair and PMOS cascode, bottom
the worst of NMOS cascode and load.

===================  ====  ====  ====  =========  =========  ====  =====  ======
Crossing             OTA   tail  pair  PMOS cas.  NMOS cas.  load  top    bottom
===================  ====  ====  ====  =========  =========  ====  =====  ======
slow_cold            OTA1  31.6  28.8  24.7       65.2       28.3  24.7   28.3
slow_cold            OTA2  31.6  27.4  25.9       54.0       39.3  25.9   39.3
slow_hot             OTA1  35.6  24.1  -46.7      -9.0       38.0  -46.7  -9.0
slow_hot             OTA2  35.6  22.6  -45.4      -20.2      49.0  -45.4  -20.2
fast_cold            OTA1  26.2  20.0  159.5      199.1      19.5  20.0   19.5
fast_cold            OTA2  26.2  17.6  161.8      190.2      28.3  17.6   28.3
fast_hot_low         OTA1  28.6  15.1  -29.2      9.2        25.5  -29.2  9.2
fast_hot_low         OTA2  28.5  12.6  -26.8      0.1        34.5  -26.8  0.1
slow_small_passives  OTA1  35.6  24.1  -46.7      -9.0       38.0  -46.7  -9.0
slow_small_passives  OTA2  35.6  22.6  -45.4      -20.2      49.0  -45.4  -20.2
fast_large_passives  OTA1  28.6  15.1  -29.2      9.2        25.5  -29.2  9.2
fast_large_passives  OTA2  28.5  12.6  -26.8      0.1        34.5  -26.8  0.1
===================  ====  ====  ====  =========  =========  ====  =====  ======

The top of the stack keeps 24.7 mV on its worst device at slow_cold, short
of 40 mV on each device (listed on signoff/pending as headroom_each_device);
the tail keeps 31.6 mV and the input pair and cascode 53.5 mV together.
At 1.08 V and 70 C the PMOS cascode is out of saturation at the swing ends
(-46.7 mV at slow_hot), and the NMOS cascode comes close to it, yet the
swing gain holds 61.6 dB there against the 50 dB budget; the project rows
ota1_gain_swing_hot and ota2_gain_swing_hot hold it at every signoff run.
input_pair_headroom.rst gives the arithmetic.

tgate_rc
--------

The bench measures one cap_cmim unit (11.5 um square) at the corner from
its AC current and multiplies it by the unit counts (C1 = C4 = 10, C6 = 20,
C2 = 21). The budget is 0.15 us for C2, the largest branch.

===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======
Crossing             unit (fF)  VICM (V)  R at VCM (kOhm)  R at VICM (kOhm)  tau C1 (us)  tau C6 (us)  tau C2 (us)  CPU (s)
===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======
slow_cold            220.0      0.578     12.70            13.47             0.058        0.115        0.121        1.3
slow_hot             220.1      0.609     12.07            12.12             0.053        0.106        0.112        1.7
fast_cold            180.4      0.919     3.76             4.30              0.015        0.029        0.031        1.8
fast_hot_low         180.4      0.713     6.38             6.47              0.023        0.046        0.049        1.7
slow_small_passives  180.4      0.609     12.07            12.12             0.044        0.087        0.092        1.7
fast_large_passives  220.1      0.713     6.38             6.47              0.028        0.057        0.059        1.6
===================  =========  ========  ===============  ================  ===========  ===========  ===========  =======

bias_start
----------

Start-up from zero current after PD release, with both OTAs on the bias
lines, against 60 us. bias is the supply current of the bias cell with the
VICM replica, budgeted at 0.6 uA.

===================  =============  ========  =========  =======
Crossing             start-up (us)  VICM (V)  bias (uA)  CPU (s)
===================  =============  ========  =========  =======
slow_cold            36.4           0.579     0.399      3.6
slow_hot             36.4           0.609     0.399      3.5
fast_cold            27.2           0.920     0.400      5.2
fast_hot_low         25.0           0.714     0.398      4.5
slow_small_passives  33.8           0.609     0.399      3.7
fast_large_passives  26.8           0.714     0.398      3.5
===================  =============  ========  =========  =======

The wider tail units add about 3.6 us at slow against the 1u/4u units
(32.8 us at slow_cold), since the replicas now hold more gate charge.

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
slow_cold            4.20       0.32       31.252       13.67      1.954     0.975       63.53     0.039        17.2
slow_hot             4.38       0.28       31.248       13.67      1.953     0.976       63.53     0.039        13.7
fast_cold            1.69       0.09       31.249       13.67      1.954     0.975       63.53     0.046        14.5
fast_hot_low         2.39       0.17       31.250       13.67      1.952     0.976       63.53     0.044        17.4
slow_small_passives  3.71       0.23       31.251       13.67      1.952     0.977       63.53     0.034        20.3
fast_large_passives  2.78       0.16       31.250       13.67      1.952     0.975       63.53     0.050        21.7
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
slow_cold            85.16           int1 gap1  82.24           not kept   0.36               113.0
slow_hot             85.62           not kept   82.39           not kept   0.44               126.6
fast_cold            84.97           not kept   82.08           int1 gap2  0.86               115.7
fast_hot_low         85.51           int1 gap1  82.25           int1 gap2  1.24               60.5
slow_small_passives  85.41           int1 gap1  82.62           int1 gap2  0.49               64.0
fast_large_passives  85.71           int1 gap1  82.03           int1 gap2  1.26               61.2
===================  ==============  =========  ==============  =========  =================  =======

The first three ran beside the four block benches and a CI run on the same
8 cores and took about twice the CPU time of the last three, which ran
three at a time on an otherwise idle machine; the shared cores are the
likely cause, which no run has isolated. The build folders of those three were lost
with the machine before every place of a worst margin had been written
down; 'not kept' marks the places that were not. The CI run of 55e8830 at
slow, the same corner as slow_cold, gave the same two margins, both in
int1's gap1 (85.16 and 82.24 degrees).

At fast_hot_low, where the first build held INT1's output common mode at
0.556 V in PHI1, 16 mV above VCM, it now stands 0.70 mV from VCM at the end
of PHI1 and 0.27 mV at the end of PHI1 with the early phase low; the
largest error of any state there is 1.24 mV (INT2 at the end of PHI2).
The CMFB fix is in cmfb_offset.rst.

Cases for project rows
----------------------

Every budget holds at every crossing. These cases read worst away from the
signoff corners and are project rows of signoff/kutla_biquad.toml, each
with its `at`:

- ota1_gain_swing_hot and ota2_gain_swing_hot at slow with temp = 70 (ss,
  1.08 V, 70 C), the lowest swing gain (61.6 dB).
- bias_start_hot at slow with temp = 70, where the step control failed
  before.
- switch_tau_low_supply at fast with vdd = 1.08 (DR-10), 0.049 us with bcs
  passives.
- clock_edges_hot at slow with temp = 70, the slowest edge (4.38 ns).

No loops case is a row: the worst margins at the crossings (84.97 and
82.03 degrees) sit within 0.2 degree of those of the signoff corners in the
same CI run (85.16 and 82.22 degrees), and 25 and 37 degrees above the
specification.
