Noise sweep lost its first point
================================

The noise bench wrote each OTA's in-band sweep with wrdata but without
vector names, and its reader skipped the first line as a header. The first
line was the 1 Hz point, so the in-band terms were integrated from 1.12 Hz,
and the density printed as int1_density_1hz_nv was the one at 1.12 Hz
(3,421 nV/rtHz for OTA1 at typ, CI run of 71aec0c).

Fix: the bench now writes the sweep with its vector names and reads it
through kutla.noise.read_spectrum, the reader of the model bench, which
checks the header and every row. At typ and 70 C (noise bench, int1
extracted, 2026-12-25) the density at 1 Hz reads 3,623 nV/rtHz, OTA1's
in-band term 20.92 uVrms against 20.77, and the total 77.15 uVrms against
77.11. The bench took 48 s of CPU.
