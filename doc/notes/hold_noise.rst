Noise of the hold phase
=======================

The first noise run (typical corner, 70 C) printed 111.8 uVrms against the
specification's 100 uVrms. The four branch terms were as budgeted (30.2,
30.2, 34.8 and 33.8 uVrms, 64.6 uVrms together), but the hold-phase term was
91.3 uVrms instead of the 38 uVrms of the budget.

Cause: the budget counted only OTA2 in the hold term. The .noise contributions
showed that the OTA2 input pair is about a fifth of that power, while the
switches of C6, which samples VOUT during the hold, carry almost half, and the
CMFB switches and the OTA loads most of the rest. Each of them is a kT/C-like
term on VOUT, so all of them fall with the load that VOUT carries while the
ADC samples. With CO at 2 units VOUT carried about 6.5 pF.

Fix: CO is 30 units (6 pF per side). The hold term fell to 68.8 uVrms and the
total to 94.4 uVrms (noise bench, typical corner at 70 C, schematic). The
design target of 85 uVrms is still missed; the budget table lists it. The
extra load slows INT2, which the step bench at the slow corner checks.

At the fast corner the same bench then printed 130.9 uVrms, with a hold term
of 111.7 uVrms. Its spectrum put 98 uVrms below 10 Hz. The PSP model gives
the input pair a gate-current noise, and in the frozen PHI1 circuit nothing
but CB loads the virtual ground, so that current integrates as 1/f^2. The
running loop damps it through C6 once a period, so this part is an artefact
of freezing the circuit. The hold term is now integrated from fs/2 to 1 GHz,
which is the wideband noise that the ADC folds, and the bench says that
flicker and gate-current noise inside the band are not counted.

Attempts on the noise row:

#. CO of 2 units, hold term from 1 Hz: 111.8 uVrms at typical, missed.
#. CO of 30 units, hold term from 1 Hz: 94.4 uVrms at typical, met; 130.9
   uVrms at fast, missed.
#. CO of 30 units, hold term from fs/2: 80.7 uVrms at fast, met.

At the ADC instant
------------------

The ADC samples VOUT at the end of PHI1, after PHI1E has fallen, so C6's top
plate is open and VOUT carries less capacitance than with PHI1E high. The
hold term is now taken in that state (phi1_late of the frozen benches). The
estimate also counts each OTA's own noise inside the band: the input-referred
.noise density of each OTA from 1 Hz to 16 kHz, shaped by the noise gain of
its integrator and the loop (kutla.filter.ota_noise_gain). That gain is 2 at
low frequency for OTA1 and falls above the corner. For OTA2 it is zero at DC,
because the loop takes out an error at INT2's virtual ground, and rises to
about 2.3 near the corner and 1.4 above it. For that density the virtual grounds carry a
noiseless resistor of T/C of their branches, so the gate current of the input
pair sees the impedance of the running loop instead of integrating on CA or
CB. At fast and 70 C with int1 extracted the two in-band terms came to 21.1
and 14.1 uVrms and the total to 80.8 uVrms (noise bench, a run of 2026-12-25 before the
final CI run; the final figures are in README).

At SAMPLE's fall
----------------

Since the ADC takes VOUT at the fall of SAMPLE, one clock before PHI1E
falls, the hold term is taken in the state that holds SAMPLE high: PHI1 and
PHI1E high, C6 on VOUT with its top plate at VICM, and the ADC's sampler on
VOUT. The sampler joins the frozen circuit as a noiseless resistor of its
switch's on-resistance and its 2 pF, because the ADC's own switch noise is
the ADC's (adc_sampler.rst). At typ and 70 C, int1 extracted, the hold term
fell from 40.48 to 38.56 uVrms and the estimate from 86.31 to 85.42 uVrms
(`signoff sim` of noise at typ on commits 78d8b19 and cdd7729). It falls less
than the larger load alone would give. The noise of C6's top-plate switch,
now on VOUT, is a likely part of the difference, which no run has separated.
