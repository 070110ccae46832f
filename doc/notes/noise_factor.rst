OTA noise factor
================

The sampled noise of each branch is (1 + 4 n_f/3) kT/C per side, and the
project had three readings of n_f for the same OTAs:

- The noise bench took n_f = 1 + gm_load/gm_in from the ngspice gm of the
  input pair and the loads at the frozen operating point: 1.32 to 1.33 at
  70 C.
- ota_gain printed S_in g_m1/(8 kT) from the input-referred density at
  200 kHz alone: 1.45 to 1.47.
- The model bench used the same 8 kT form on the white part of a white plus
  1/f fit from 1 Hz to 200 kHz: 1.43 at typ.

None of them is the noise factor of "Noise in SC Circuits" (lecture notes,
sections Opamp noise and Noise in SC integrator), from which the branch
formula comes. There the input-referred differential white noise of the OTA is
16 kT n_f/(3 g_m1), with g_m1 the transconductance of one input device. The
8 kT form is 2/3 of that n_f. The gm ratio assumes that every device carries
the same channel noise per unit gm, (2/3) 4kT gm, which neither the
weak-inversion input pair nor the kit's PMOS card follows here.

Definition
----------

n_f = 3 g_m1 S_white/(16 kT). g_m1 is twice the short-circuit output
current per volt of differential drive, as ota_gain and the model's block
deck measure it, and
S_white is the white part of a white plus 1/f fit to the OTA bench's
input-referred differential .noise density. kutla.noise.noise_factor holds
the fit and the formula, and it fails where the density is not white plus
1/f within 10 % rms, or where fewer than 5 points of the sweep lie above ten
times the flicker corner.

- ota_gain.sp writes each OTA's sweep from 1 Hz to 1 MHz, and its post
  (benches/ota_gain.py) prints ota1_nf and ota2_nf, and the white density as
  ota1_white_nv and ota2_white_nv. Every other figure of the deck keeps its
  name, and the deck now also prints temperature_k.
- The noise bench runs ota_gain.sp itself at its own corner and temperature,
  with the schematic OTAs and the bias cell of its netlist, and prints n_f
  as nf_int1 and nf_int2. It no longer probes gm_in and gm_load.
- The model bench's block deck sweeps to 1 MHz as well and passes its own
  gm and sweep to the same function.

A post that exits with an error voids every row of its bench, so an OTA
whose density does not fit leaves the ota_gain rows unmeasured. The planted
OTA2 cascode fault does this. The slow deck with that fault and the post,
run outside CI (schematic), gave: OTA2 reads 48.49 dB at the worse swing end and its
density misses white plus 1/f by 41.5 % rms, so the fault now fails
ota2_gain_swing as unmeasured and no longer prints its 48.5 dB.

The flicker corner is near 3.4 kHz at typ, so the fit does not need the
extra decade. A sweep of the OTA bench deck to 10 MHz at typ (schematic),
fitted up to 200 kHz, 1 MHz and 10 MHz, gave OTA1 57.70, 57.70 and
57.67 nV/rtHz. The 1 MHz end leaves the 1/f part under 0.4 % at the top.

Why n_f is near 2.2
-------------------

The OTA bench deck of the after runs ran once more with .noise at 1 MHz
and ngspice's per-device contributions (schematic, typ at 27 C and 70 C,
slow at 0 C, fast at 70 C). The input pair carries 83 % of the output noise power
and the four load devices 16 to 17 %, while the cascodes and the tail add
less than 0.1 %. Referred to the input with the bench's g_m1, the pair alone
carries 1.76 to 1.79 times the shot noise 2qI of its drain current. It runs
in weak inversion (gm/Id of about 29 /V at typ), where the channel noise of
a PSP device is close to 2qI, but the kit's sg13_lv_pmos card sets the
thermal-noise factor FNTO to 1.85 (1.0 for sg13_lv_nmos). The loads add 19
to 21 % to the pair's own noise, and together they give the measured 2.13
to 2.18.

Figures
-------

All runs are `signoff sim` of one bench at one corner, on the base commit
733f6d6 before and on 764652e after. ota_gain and the model's OTA blocks run
on the schematic. The noise bench has int1 extracted and is an estimate.

n_f of OTA1 / OTA2:

======  =====  =============  ================  =============  =============
Corner  T      gm ratio       8 kT at 200 kHz   model, 8 kT    after
======  =====  =============  ================  =============  =============
typ     27 C                  1.457 / 1.458     1.433 / 1.433  2.149 / 2.150
typ     70 C   1.324 / 1.325  1.468 / 1.468                    2.169 / 2.170
slow    0 C                   1.450 / 1.451                    2.133 / 2.134
slow    70 C   1.319 / 1.320  1.466 / 1.467                    2.165 / 2.166
fast    70 C   1.329 / 1.330  1.470 / 1.471                    2.175 / 2.176
======  =====  =============  ================  =============  =============

After the change, the model bench at typ and ota_gain at typ agree
to four digits, and the noise bench at 70 C agrees with ota_gain at 70 C.

Noise estimate at 70 C in uVrms (noise bench, before / after):

=================  ===============  ===============  ===============
Term               typ              slow             fast
=================  ===============  ===============  ===============
C1                 30.21 / 35.84    28.78 / 34.16    31.86 / 37.80
C4                 30.21 / 35.84    28.78 / 34.16    31.86 / 37.80
C2                 30.83 / 36.57    29.37 / 34.86    32.52 / 38.57
C6                 30.08 / 35.69    28.66 / 34.02    31.73 / 37.64
hold               40.50 / 40.50    39.00 / 39.00    42.19 / 42.19
OTA1 in band       20.92 / 20.92    21.39 / 21.39    21.28 / 21.28
OTA2 in band       13.95 / 13.95    14.07 / 14.07    14.02 / 14.02
total              77.15 / 86.33    74.28 / 82.96    80.78 / 90.51
=================  ===============  ===============  ===============

Only the branch terms move, each by the square root of the ratio of
(1 + 4 n_f/3) after and before. Every total stays under the specification's
100 uVrms, and the stretch goal of 70 uVrms stays missed at every corner.

Model bench at typ (27 C), before / after: n_f 1.433 / 2.149 (OTA1) and
1.433 / 2.150 (OTA2). The differential rms that each branch samples is
109.4 / 126.1 uV for C1, 109.5 / 126.1 uV for C4, 75.8 / 87.3 uV for C2 and
77.6 / 89.5 uV for C6, and the hold noise 41.3 / 50.6 uV. The long record's
SNR is 68.87 / 67.56 dB and its THD with noise -93.6 / -92.4 dB. The corner,
Q and agreement rows did not move (1000.12 Hz, 0.7085 and 0.014 %).

The per-side formula counts the OTA's whole differential input noise at
each virtual ground, where the fully differential circuit has half of it on
each side with opposite signs, so the OTA part of every branch term above is
a factor 2 high in power (doc/error_budget.rst). The formula stays as it
stands.

CPU time of the runs (s), before / after: ota_gain 6.8 / 7.6 at typ (both
temperatures), 7.8 / 8.4 at slow (both temperatures), 2.3 / 2.6 at fast and
4.6 / 4.8 at slow and 70 C. The noise bench took 43.4 / 50.6 at typ, 52.1 /
58.5 at slow and 51.4 / 55.3 at fast by its cpu_s, which now includes its own
run of the OTA deck. The model bench took 229 / 257 at typ.

With the NMOS-input OTAs that followed (nmos_ota.rst), the same definition
and fit give n_f of 1.41 to 1.48 over the locked corners and the slow-hot
and fast-low-supply points (ota_noise in the CI run of 99353ec).
