Bias start-up read at the RST release
=====================================

After the bias change of input_pair_headroom.rst, bias_start printed
62.52 us at every temperature at slow, against the 60 us budget (`signoff
sim` at slow_cold of the crossings configuration with the bench as it was,
2.9 s of CPU). The lines settle in about 23 us. At the release of RST
(62.5 us after PD) the RST switches of the VICM output kick vicm_ref by
10 mV for about 20 ns, and m3 and vbp_cas now follow it through the
replica, so vbp_cas left its 5 mV band for one sample.

Cause
-----

The bench loaded VICM alone. vbp_cas carried only the gates of two small
diodes inside the bias cell, where the filter puts the gates of all four
PMOS cascodes on it, and the other lines were bare too.

Fix
---

Both OTAs now load the bias lines in the bench, with their inputs at VICM
and their outputs held at VCM in place of the CMFB, on a supply of their
own so that bias_ua stays the bias cell's current. With that load the
kick stays inside the band and the start-up reads 32.8 us at slow. The
start-up is slower than the 22.3 us read on bare lines, because the cell
now charges the OTA gates as well.
