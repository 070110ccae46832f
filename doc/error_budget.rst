Error budget
============

kutla-biquad is sized from four budgets: noise, settling, finite gain and
capacitor ratio. Each budget below gives the figure it asks for, and the
table at the end sets it against the bench that measures it. Numbers of the design come from ``kutla/filter.py``
(the loop equations) and ``spice/gen_caparray.py`` (the unit counts).

Loop and phases
---------------

INT1 integrates in PHI1 and holds in PHI2. INT2 integrates in PHI2 and holds
in PHI1, so each integrator settles alone from charge packets that were
sampled before its phase began. The ADC takes VOUT at the fall of SAMPLE,
one clock before PHI1E falls, while INT2 holds.

======  ==========================  ========================  ============  =====
Branch  Samples                     Delivers                  Coefficient   Units
======  ==========================  ========================  ============  =====
C1      VIN in PHI2                 into INT1 in PHI1         a1 = C1/CA    10
C4      VOUT in PHI2, crossed       into INT1 in PHI1         a4 = C4/CA    10
CA      integrating, INT1                                                   76
C2      V1 in PHI1                  into INT2 in PHI2         a2 = C2/CB    21
C6      VOUT in PHI1, crossed       into INT2 in PHI2         a6 = C6/CB    20
CB      integrating, INT2                                                   83
CO      output, VOUT to VSSA                                                30
======  ==========================  ========================  ============  =====

Every top plate is opened by the early phase (PHI1E or PHI2E) one clock
before the bottom plate, so every branch is bottom-plate sampled. The loop
equations are

.. code-block:: text

   V1(n) = V1(n-1) + a1 VIN(n-1/2) - a4 VOUT(n-1)
   VOUT(n) = (1 - a6) VOUT(n-1) + a2 V1(n)

so the denominator is 1 - (2 - a6 - a2 a4) z^-1 + (1 - a6) z^-2. The one
delay in the loop is C4's: INT1 receives the VOUT of the previous period.
C2 carries no delay, because INT2 integrates in PHI2 the V1 that INT1
finished in PHI1 of the same period. C6 damps with a delay, because it
samples VOUT while INT2 holds and returns it in the next PHI2.

The poles of a 996.8 Hz, Q = 0.7071 analog pair, mapped by z = exp(sT), need
a6 = 0.2418 and a2 a4 = 0.03336. These put the -3 dB point of the magnitude
of the realized H(e^jwT) at 1000.0 Hz and the 4 kHz attenuation at 23.4 dB
against 500 Hz. The drawn INT1 shares one common-centroid array between both
sides of C1, C4 and CA, so CA needs an even count, and CA alone at 76 or 78
moves the corner by 1.3 %. All counts were retuned together: they give
a6 = 0.2410 and a2 a4 = 0.03329, which is 1001.4 Hz and Q = 0.709, so
quantization moves the corner by 0.14 %, inside the 0.3 % budget. C1 and C4
have equal counts, so the DC gain is exactly a1/a4 = 1.

V1/VIN peaks at 0.982 near 491 Hz with CA at 76 units, so a full-scale input
(0.6 Vpp differential) keeps V1 within 0.147 V per side, inside the 0.15 V that
the OTA stack allows at 1.08 V.

Capacitor unit
--------------

The unit is an 11.5 um square cap_cmim of 200 fF. Its area of 132 um2 keeps
the matching of the unit well below the ratio budget, and C1 = 2.0 pF follows
from the noise budget below. The bottom plates carry an estimated 1 fF per
unit and 5 fF of routing, the top plates 5 fF, as the kit's cparasitic.

Noise
-----

Each switched branch leaves (1 + 4 n_f/3) kT/C per side on its capacitor: kT/C
from the switch and 4 n_f kT/(3 C) from the OTA during the transfer. The
differential output sees twice that, times the sum of the squared impulse
response from the branch to VOUT at the ADC instant.

n_f is the noise factor of the opamp model in "Noise in SC Circuits"
(lecture notes, sections Opamp noise and Noise in SC integrator), which puts
the OTA's input-referred differential white noise at 16 kT n_f/(3 g_m1), with
g_m1 the transconductance of one input device. The OTA bench measures g_m1 as the
short-circuit output current of a differential drive, and takes the white
density S_white from a white plus 1/f fit to its input-referred .noise density
from 1 Hz to 1 MHz, so n_f = 3 g_m1 S_white/(16 kT). The ota_gain, noise and
model benches all compute it with kutla.noise.noise_factor. The input pairs
are NMOS in deep weak inversion, whose channel noise is close to the shot
noise 2qI of the drain current (the kit's sg13_lv_nmos card sets the
thermal-noise factor FNTO to 1.0), and the PMOS loads run at large
overdrive (gm/Id near 7 against the pair's 27), so their share stays small
although the sg13_lv_pmos card sets FNTO to 1.85. n_f is 1.41 to 1.48
(doc/notes/nmos_ota.rst); with the PMOS input pairs of the first build it
was 2.13 to 2.18 (doc/notes/noise_factor.rst).

The values below were printed by ota_noise (schematic OTA bench) and, at
70 C, by the noise bench, which runs the same deck itself, in the CI run of
the performance table.

==========  =====  ========  ========
Corner      T      OTA1 n_f  OTA2 n_f
==========  =====  ========  ========
typ         27 C   1.442     1.442
typ         70 C   1.476     1.476
slow        0 C    1.415     1.415
slow        70 C   1.469     1.469
fast        70 C   1.481     1.481
fast 1.08V  70 C   1.483     1.483
==========  =====  ========  ========

With n_f = 1.48 at 70 C:

======  =======  =============  ===========
Branch  C        sum of h^2     uVrms
======  =======  =============  ===========
C1      2.0 pF   0.0697         31.3
C4      2.0 pF   0.0697         31.3
C2      4.2 pF   0.1525         32.0
C6      4.0 pF   0.1383         31.2
total                           62.9
======  =======  =============  ===========

The per-side formula treats each side as the single-ended integrator of the
lecture notes, with the OTA's whole differential input noise at its virtual
ground. In the fully differential circuit each virtual ground carries half of
that noise voltage, with opposite signs on the two sides, so the differential
output holds the OTA part once where the formula counts it twice. The OTA
part of each branch term is therefore an upper bound, a factor 2 high in
power.

VOUT itself is noisy while the ADC samples it at SAMPLE's fall, and the
ADC folds that noise wideband. OTA2 adds (4/3) n_f kT/(beta C_L,hold), and
the switches and the CMFB that load VOUT add kT/C-like terms of their own;
all of them fall with the load on VOUT. PHI1E is still high then, so VOUT
carries CO (6 pF per side), C6 (4 pF) with its top plate at VICM, the
ADC's sampler (2 pF) and the CMFB, and the hold term is budgeted at
45 uVrms. Each OTA's own noise inside the band, flicker and
white from 1 Hz, reaches VOUT through the noise gain of its integrator and
the loop: for OTA1 the virtual ground error enters INT1 as
(1 + a1 + a4) e(n) - e(n-1), which is 2 e at low frequency, and for OTA2 the
loop takes out the error at DC and passes it near the corner. The two
in-band terms are budgeted at 21 and 15 uVrms. The total is then 82 uVrms, against
the design target of 85 uVrms and the specification's 100 uVrms.

The noise bench computes the same sum from the netlist: the unit
capacitance at the corner, the counts by nets, n_f of each OTA from the OTA
bench deck, which it runs at its own corner and temperature, .noise of the
circuit frozen as the ADC sees it (PHI1 and PHI1E high, the sampler tracking
VOUT through a noiseless resistor of its switch's on-resistance) from fs/2 to 1 GHz
for the hold term, and the input-referred .noise density of each OTA from
1 Hz to 16 kHz for the in-band terms, shaped as above. In the frozen circuit
the virtual grounds carry a noiseless resistor of T/C of their branches, so
that the gate current of the input pair sees the loop's impedance instead of
integrating on CA or CB. The estimate does not count noise below 1 Hz, the
noise of the driver ahead of the filter, or the part of an OTA's wideband
output noise that the next branch samples at its own instant beyond what the
branch terms carry. At 70 C it comes to 76.1 uVrms at typ, 73.1 at slow and
80.8 at fast (noise bench in the CI run of the performance table, int1
extracted, an estimate), with the branch terms at 31.3, 31.3, 31.9 and 31.2 uVrms
at typ.

Settling
--------

The time constant of each integrator is tau = C_L,eff / (beta gm). The budget
is tau = 1.0 us at ss and 1.08 V with the capacitors at wcs, which sets the gm
of each OTA. The input pairs run in weak inversion, where gm = I/(n kT/q)
falls as 1/T at a fixed tail current, so the budget is held at 70 C, where
gm is about 20 % below its value at 0 C.

=================  ============================  ============================
                   INT1, in PHI1                 INT2, in PHI2
=================  ============================  ============================
beta               CA / (CA + C1 + C4 + Cin)     CB / (CB + C2 + C6 + Cin)
                   = 0.78                        = 0.65
C_L,eff            C2 4.2, CMFB 0.4, CA in       ADC 2.0, CO 6.0, C4 2.0,
                   series 3.4, about 8.0 pF      CMFB 0.4, CB in series 5.8,
                                                 about 16.2 pF
gm for 1.0 us      10.3 uS                       25 uS
tail               1.0 uA (10 units)             2.0 uA (20 units)
gm at slow, 70 C   12.9 uS                       25.8 uS
=================  ============================  ============================

The feedthrough through CA starts each step up to 2.6 times its size in the
wrong direction, so 0.1 % takes ln(2600) tau = 7.9 tau, and 8.5 us with slew
and clock-edge delay. A phase ends, for settling, when the early phase
falls and the next branch opens its top plate, because that is when the
output is sampled, and it is read against the value that the phase settles
to. The step bench holds the input 16 periods after RST before a full-scale
step, so each integrator sees at least 98 % of its full-scale step (78.9 mV
for INT1 and 53.6 mV for INT2 by the loop equations). Every integration
phase after the step is held to one band, 0.1 % of its integrator's
full-scale step (78.95 uV for INT1, 53.63 uV for INT2), and the slowest
phase is the figure, at slow with 0 C (the specification's row) and with
70 C (a project row). A phase is timed until it stays inside the band, so a
phase whose branches nearly cancel still counts by the path it takes, and
INT1's slowest phase is a late one with a net step of about 22 to 27 mV
(settling_every_phase.rst). int1_settle steps INT1 alone, extracted, by its
full-scale step every period into its C2 load, from V1 at zero, where
nothing offsets the feedthrough. The series resistance of the two switches of a branch adds its own time
constant, budgeted at 0.15 us for the largest branch (C2, 4.2 pF) at 0 C
and 1.08 V, which the tgate_rc bench checks at VCM and at VICM with the unit
measured at the corner.

Headroom
--------

A full-scale input of any shape drives V1 and VOUT to at most the l1-norm of
their impulse responses times full scale, 1.089 and 1.092 times, so at 1.08 V
the outputs span 0.376 to 0.704 V around VCM. The bottom of each stack
(tail, input pair and NMOS cascode) then has 376 mV above VSSA at the low
output, and the top (PMOS cascode and load) 376 mV below VDDA at the high
one. Near weak inversion the kit's Vdsat does not fall below about 4.15 kT/q,
123 mV at 70 C, so the three bottom devices need at least 369 mV there. The
replicas of the bias cell hold the tail and the input pair a few mV above
their Vdsat from 0 to 70 C, and the NMOS cascode takes the rest. The loads
run at large overdrive, which keeps their share of the OTA noise low, and
need about 0.25 V at 70 C beside the PMOS cascode's 0.12 V. The OTA bench
takes each OTA's swing from benches/swing.inc (written by kutla/filter.py),
prints Vds less Vdsat of every device at both swing ends and the sum over
each end, and the project rows hold the worst of each OTA to 0 mV or more at
every corner, at slow and 70 C, at fast, 1.08 V and 0 C and at fast and
1.08 V. Over 27 points of process, supply and temperature every device keeps
0.53 mV or more (make headroom, headroom_hot.rst). The plan's 40 mV per end
holds at 1.2 V and above and at 1.08 V and 0 C, and is out of reach at
1.08 V and 35 to 70 C.

Finite gain
-----------

An integrator with open-loop gain A0 and feedback factor beta leaks 1/(A0 beta)
of its charge each period. At the 50 dB floor at full swing this is 0.4 %,
which moves the corner by less than 0.5 % and the DC gain by less than
0.05 dB. The OTA gain bench sweeps A0 against the output level at each corner.

Capacitor ratio
---------------

Quantization moves the corner by 0.14 %. Every array is built of the same
unit, so the ratios follow the unit counts to within the random mismatch of
the units, which the step bench covers with 8 fixed-seed mismatch samples at
the typical corner. Top-plate parasitics add to the input node and lower beta,
but do not change the charge that a branch delivers.

Power
-----

===========================  ==========
Branch                       at 1.2 V
===========================  ==========
OTA1 tail                    1.00 uA
OTA2 tail                    2.00 uA
bias generator and replicas  0.55 uA
IBIAS reference              0.10 uA
clock drivers                0.04 uA
total                        3.69 uA, 4.43 uW
===========================  ==========

Power-down current
------------------

While PD is high every bias line is parked at a rail and the IBIAS pin is
held at VDDA, so the reference delivers nothing and no branch carries a
bias current. What the filter still draws from VDDA is the leakage of
devices that hold a full VDDA across them, which grows more than a hundred
times from slow to fast. The VDDA lead of every block and parking
device was split with a 0 V source in the pd_current deck at each corner
(int1 on the schematic, commit 186cbc5):

==============================================  ======  ======  ======
Leakage path, nA                                typ     slow    fast
==============================================  ======  ======  ======
clock drivers, 10 outputs and 5 first stages    0.49    0.05    11.35
VICM (OTA inputs, switches, RST buffer)         0.56    0.10    6.44
vbp_tail, vbp_cas and vicm_ref pull-ups         0.08    0.00    1.84
IBIAS pull-up, through the open pin switch      0.03    0.00    1.27
PD inverter                                     0.01    0.00    0.97
rest of the bias cell and the integrators       -0.01   -0.01   1.11
total                                           1.16    0.14    22.98
==============================================  ======  ======  ======

The whole filter with int1 extracted drew 1.16 nA at typ, 0.14 nA at slow
and 23.2 nA at fast (pd_current, commit 5bd3eff), which the table above
splits, with the PMOS-input OTAs. With the NMOS-input OTAs it draws 3.56,
1.49 and 29.1 nA (`signoff sim` of pd_current on commit febf752). Their
tail units have a threshold near 0.14 V at ff and 70 C and leak 5 nA a unit
with the supply across them, so each bias branch whose node is parked at
VDDA has a series switch that opens in power-down (tail_leakage.rst). The
same runs draw 384 nA at fast from the VCM pin, through the RST switches on
the integrator outputs and the OTAs' NMOS stacks, which no row holds yet.

The project row holds the fast corner, where leakage is largest, to 40 nA.
That is 1.5 times the fast figure, which leaves room for the local spread
of the minimum-length devices that the corner models do not carry, and it
stays well below the 100 nA that the reference or a single bias branch
draws when power-down fails to stop it.

Budget against simulation
-------------------------

The figures below are from the CI run of the performance table, on the
whole filter with int1 extracted (benches step, tones, thd, noise, startup)
and on the schematic blocks (ota_gain, ota_noise, tgate_rc, bias_start) at
the same corners. The noise figures are estimates.

==================================  ========================  ==============================
Quantity                            Budget                    Simulated
==================================  ========================  ==============================
noise at 70 C                       82 uVrms, 85 target       76.1 typ, 73.1 slow, 80.8 fast
C1, C4, C2, C6 terms at typ         31.3, 31.3, 32.0, 31.2    31.3, 31.3, 31.9, 31.2
hold term at typ                    45 uVrms                  32.7 (33.8 at fast)
in-band OTA1, OTA2 at typ           21, 15 uVrms              24.5, 13.1 (OTA1 28.6 at fast)
n_f                                 1.5 or less               1.41 to 1.48
gm of OTA1, OTA2 at slow, 70 C      10.3, 25 uS               12.9, 25.8 uS
settling INT1, INT2 at slow, 0 C    8.5 us                    6.66, 5.96 us
settling INT1, INT2 at slow, 70 C   8.5 us                    8.09, 7.34 us
switch time constant of C2, slow    0.15 us                   0.075 us
A0 at full-scale swing, slow        50 dB                     61.4 dB
A0 at full-scale swing, slow 70 C   50 dB                     56.0 dB
least margin above saturation       0 mV (40 mV per end)      0.53 mV at the rows' points
-3 dB corner                        +-2 %                     -0.18 % (998.22 Hz at typ)
DC gain                             +-0.1 dB                  -0.012 dB at typ
THD at 0.6 Vpp                      -56 dB slow, -60 dB typ   -90.4 dB slow, -93.4 dB typ, -84.8 dB fast
THD at 0.6 Vpp, slow and 70 C       -50 dB                    -90.3 dB
power at 1.2 V, typ                 4.43 uW (3.69 uA)         4.472 uW
power-down current, fast            40 nA                     29.1 nA
bias start-up                       60 us                     12.1 us at slow
==================================  ========================  ==============================

INT1 settles at slow and 70 C in 8.09 us, against the 8.5 us of the budget
and the specification's 10 us. OTA1's noise in the band runs over its
21 uVrms budget at every corner, 24.5 to 28.6 uVrms, which the
smaller branch terms more than make up. The noise at 70 C is under the
85 uVrms design target at every corner, meets the specification's 100 uVrms
at every corner and misses the 70 uVrms stretch goal (signoff/pending,
noise_stretch.rst). Every row of the specification that is built is met
(README).
