Start-up under mismatch
=======================

The start-up bench was run over 8 fixed-seed mismatch samples at typ and at
fast (`make startup_mismatch` on commit febf752, outside CI). Each sample
reruns benches/startup.py with the header and netlist of a nominal start-up
run of the same commit (`signoff sim ... startup --corner typ,fast`, int1
extracted), the kit's mismatch sections in place of the corner's and
.option seed set to the sample's number, as signoff does for the step
bench's samples. Figures of the samples that met the bench's criteria
(every OTA tail within 5 % of its design current and every common mode
within 10 mV, held after RST falls):

======  ====  ==============  ==============  =========  =========  =========
Corner  Seed  Start-up, low   Start-up, high  cm_error   OTA1 tail  OTA2 tail
======  ====  ==============  ==============  =========  =========  =========
typ     1     16.14 us        31.77 us        2.23 mV    1.041 uA   2.096 uA
typ     4     16.14 us        31.77 us        2.85 mV    1.017 uA   2.075 uA
typ     7     31.77 us        16.14 us        8.16 mV    0.993 uA   1.970 uA
typ     8     16.14 us        16.14 us        8.35 mV    1.023 uA   2.032 uA
fast    4     16.14 us        16.14 us        6.58 mV    1.029 uA   2.094 uA
fast    5     16.14 us        31.77 us        5.43 mV    0.993 uA   1.951 uA
fast    7     16.14 us        16.14 us        3.09 mV    1.006 uA   1.998 uA
======  ====  ==============  ==============  =========  =========  =========

The other nine samples ran to the end of the record with the filter working
but never met the criteria. Where they ended (worst steady output common mode
against VCM over both runs and both integrators, tails at the end):

======  ====  =========  =========  =========
Corner  Seed  cm_error   OTA1 tail  OTA2 tail
======  ====  =========  =========  =========
typ     2     24.35 mV   1.032 uA   2.044 uA
typ     3     12.64 mV   1.010 uA   2.034 uA
typ     5     4.39 mV    0.979 uA   1.920 uA
typ     6     11.26 mV   1.028 uA   2.042 uA
fast    1     5.56 mV    1.049 uA   2.112 uA
fast    2     27.79 mV   1.043 uA   2.070 uA
fast    3     13.90 mV   1.022 uA   2.057 uA
fast    6     14.51 mV   1.039 uA   2.064 uA
fast    8     9.46 mV    1.033 uA   2.054 uA
======  ====  =========  =========  =========

The worst is seed 2 at fast: 27.8 mV of steady common-mode error, against
5.86 mV without mismatch (startup at fast, the same commit). Samples typ 5
and fast 1 fail on the tails alone, which the bench reads against their
design current within 5 %; the others fail on common modes.

Cause
-----

The SC-CMFB passes the error of the load current to the output common mode
one for one: the CMFB node must move by the current error over the gm of
the CMFB part of the loads (about 4.2 uS for OTA1). The loads copy one
replica load finger (0.25u/8u, 2 um2) and the tails copy one tail unit
(8u/2u), and each OTA has its own reference nowhere near as large, so the
single replica devices set the error. By hand, about 2.5 % of the load
current for the load finger and 2.7 % for the tail unit give a common-mode
sigma near 9 mV, so 25 to 30 mV is the worst of 16 samples. The tails' own
spread, up to 5.6 % for OTA2 at fast, comes from the single tail unit of the
reference.

This is not mended yet and stands on signoff/pending (cm_error_mismatch).
Larger replicas (several load fingers and tail units in parallel, in
proportion with the current) or a larger CMFB part of the loads would cut
it; the first costs bias current, the second the bound on the CM loop gain.
