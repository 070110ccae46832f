The planted cascode fault left unmeasured
=========================================

With the NMOS-input OTAs the branch's `signoff run` of 9379d73 failed its
faults check: the planted OTA2 cascode-bias patch was no longer caught by
ota_margin. The OTA bench stopped on its own operating-point check ("differential
outputs 1.10 mV from their levels" at typ), so the row had no value
instead of a negative margin, and a row with no value does not count as a
caught fault.

Cause
-----

The bench holds each OTA's differential output at its level with a servo
whose error went into the OTA's input at unit gain, so the output missed
its level by the level over the OTA's gain. With the PMOS-input OTAs' 67 to
70 dB that was a few tenths of a millivolt. The NMOS-input OTAs have 56 to
64 dB at full-scale swing, and the faulty OTA2 far less, so the sum of both
OTAs' misses passed the check's 1 mV.

Fix
---

The servo's error is amplified 1000 times before its 1e12 s filter, so each
output lands on its level whatever the OTA's gain, and the filter still
opens the loop at 1 Hz for the gain and noise analyses. The check's 1 mV
stays as it was. The fault is caught again, at -178.0 mV at fast in the CI
run of 99353ec, and the healthy margins moved by less than 0.3 mV.
