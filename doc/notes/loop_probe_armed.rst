Loop probe left armed
=====================

The first loops run printed a common-mode loop gain of exactly -1 at every
frequency for INT2, in both phases. A single injection into INT2 alone gave a
normal loop. The probes of INT1 had been left armed from INT1's last run, so
a 1 A common-mode current was still flowing into V1 while INT2 was measured.

Fix: every probe of both integrators is disarmed before each injection. The
run then gives common-mode margins of 78 to 96 degrees at the typical corner.
