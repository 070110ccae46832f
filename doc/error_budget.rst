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
model benches all compute it with kutla.noise.noise_factor. The input pair
runs in weak inversion, where the kit's PMOS card gives it about 1.8 times the
shot noise 2qI, and the loads add about 20 % to that, so n_f is near 2.2
rather than 1 (doc/notes/noise_factor.rst).

The values below were printed by ota_gain (schematic OTA bench, `signoff sim`
at each corner and at slow and 70 C, commit 764652e). The noise bench, which
runs the same deck itself, printed the same values at 70 C.

======  =====  ========  ========
Corner  T      OTA1 n_f  OTA2 n_f
======  =====  ========  ========
typ     27 C   2.149     2.150
typ     70 C   2.169     2.170
slow    0 C    2.133     2.134
slow    70 C   2.165     2.166
fast    70 C   2.175     2.176
======  =====  ========  ========

With n_f = 2.17 at 70 C:

======  =======  =============  ===========
Branch  C        sum of h^2     uVrms
======  =======  =============  ===========
C1      2.0 pF   0.0697         35.9
C4      2.0 pF   0.0697         35.9
C2      4.2 pF   0.1525         36.6
C6      4.0 pF   0.1383         35.7
total                           72.0
======  =======  =============  ===========

The per-side formula treats each side as the single-ended integrator of the
lecture notes, with the OTA's whole differential input noise at its virtual
ground. In the fully differential circuit each virtual ground carries half of
that noise voltage, with opposite signs on the two sides, so the differential
output holds the OTA part once where the formula counts it twice. The OTA
part of each branch term is therefore an upper bound, a factor 2 high in
power. With it halved, C1's term would be 28.4 uVrms instead of 35.9.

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
in-band terms are budgeted at 21 and 15 uVrms. The total is then 89 uVrms, against
the design target of 90 uVrms and the specification's 100 uVrms.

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
branch terms carry. At 70 C it comes to 85.4 uVrms at typ, 82.1 at slow and
89.5 at fast (noise bench in the CI run of c3efbca, int1 extracted, an
estimate), with the branch terms at 35.9, 35.9, 36.6 and 35.7 uVrms at typ.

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
gm at slow, 70 C   12.5 uS                       24.9 uS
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

At 1.08 V the OTA outputs sit at VCM (0.54 V) and swing +-0.15 V per side,
so the top of each stack (tail, input pair, PMOS cascode) has 390 mV below
VDDA at the high output, and the bottom (NMOS cascode and load) has 390 mV
above VSSA at the low one. Near weak inversion the kit's Vdsat does not fall
below about 4 kT/q, 118 mV at 70 C, so the three top devices need at least
355 mV there. The replicas of the bias cell hold the tail and the input pair
about 10 mV above their Vdsat from 0 to 70 C, and the PMOS cascode takes the
rest, 10 mV at ss, 1.08 V and 70 C and 80 mV at 0 C. The loads run at large
overdrive, which keeps their share of the OTA noise low, and need about
230 mV at 70 C, so the bottom keeps about 34 mV there, 5.4 mV on the
cascode and 28.9 mV on the load. At fast, 1.08 V and 0 C the loads' Vdsat
falls less than their replica's, and XN1A's length shares the bottom's
margin between that point (5.1 mV on the load) and slow at 70 C (ota_gain
at 27 points of process, supply and temperature, schematic,
headroom_hot.rst). ota_gain prints Vds less Vdsat of every device at both
swing ends, and the project rows hold the worst of each OTA to 0 mV or more
at every corner, at slow and 70 C, at fast, 1.08 V and 0 C and at fast and
1.08 V. The plan's 40 mV on each device is out of reach at 1.08 V and
70 C.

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
bias generator and replica   0.40 uA
IBIAS reference              0.10 uA
clock drivers                0.04 uA
total                        3.54 uA, 4.25 uW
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
splits; with the bias cell as built it draws 1.28, 0.16 and 26.4 nA
(`signoff sim` of pd_current on commit 22fbadf), a rise that no run has
split by device yet. Half of the fast figure
comes from the minimum-length devices of the clock drivers, which leak
whichever way their outputs rest, and more than a quarter from VICM, which
is held at VDDA and tied to the inputs of both OTAs by RST.

The project row holds the fast corner, where leakage is largest, to 40 nA.
That is 1.5 times the fast figure, which leaves room for the local spread
of the minimum-length devices that the corner models do not carry, and it
stays well below the 100 nA that the reference or a single bias branch
draws when power-down fails to stop it.

Budget against simulation
-------------------------

The figures below are from the CI run of ``.ci/run`` on commit c3efbca on
2026-12-26, on the whole filter with int1 extracted (benches step, tones,
thd, noise, startup) and on the schematic blocks (ota_gain, tgate_rc,
bias_start) at the same corners; n_f is from `make crossings` on efbc3f4
(ota_noise, schematic). The noise figures are estimates.

==================================  ========================  ==============================
Quantity                            Budget                    Simulated
==================================  ========================  ==============================
noise at 70 C                       89 uVrms, 90 target       85.4 typ, 82.1 slow, 89.5 fast
C1, C4, C2, C6 terms at typ         35.9, 35.9, 36.6, 35.7    35.9, 35.9, 36.6, 35.7
hold term at typ                    45 uVrms                  38.6 (40.0 at fast)
in-band OTA1, OTA2 at typ           21, 15 uVrms              21.0, 13.3
n_f                                 2.17 at 70 C              2.14 to 2.18 over the crossings
gm of OTA1, OTA2 at slow, 70 C      10.3, 25 uS               12.5, 24.9 uS
settling INT1, INT2 at slow, 0 C    8.5 us                    7.24, 6.55 us
settling INT1, INT2 at slow, 70 C   8.5 us                    8.63, 7.89 us
switch time constant of C2, slow    0.15 us                   0.126 us
A0 at +-0.15 V per side, slow       50 dB                     70.5, 70.5 dB
A0 at +-0.15 V per side, slow 70 C  50 dB                     67.0, 67.0 dB
least margin above saturation       0 mV (40 mV plan)         5.1 mV, ff, 1.08 V, 0 C
-3 dB corner                        +-2 %                     +0.002 % (1000.02 Hz at typ)
DC gain                             +-0.1 dB                  -0.005 dB at typ
THD at 0.6 Vpp                      -56 dB slow, -60 dB typ   -93.8 dB slow, -94.1 dB typ
THD at 0.6 Vpp, slow and 70 C       -50 dB                    -91.8 dB
power at 1.2 V, typ                 4.25 uW (3.54 uA)         4.28 uW (3.57 uA)
power-down current, fast            40 nA                     26.4 nA
bias start-up                       60 us                     34.3 us at slow
==================================  ========================  ==============================

The settling of INT1 at slow and 70 C runs 1.6 % over the 8.5 us that the
budget gives (0.13 us), and 1.4 us under the specification's 10 us; INT2
settles in 7.89 us there, since the ADC's sampler leaves VOUT while INT2
integrates; the power is 0.7 % over the sum of its branches (the switch
drivers' dynamic current and the leakage are not in that sum) and 0.72 uW
under the specification's 5 uW. The noise at 70 C is under the 90 uVrms
design target at every corner (89.5 at fast), meets the specification's 100 uVrms at every corner
and misses the 70 uVrms stretch goal (signoff/pending). Every row of the specification that is built is
met (README).
