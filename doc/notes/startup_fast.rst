Start-up at the fast corner
===========================

The signoff run of .ci/run (schematic) met the start-up row at typical
(47.5 us) and slow (63.1 us) but printed 125.6 us at fast, against 100 us.
The bias, the tails and VICM settle within RST at every corner. What fails is
the output common mode of INT1 after RST: at the end of PHI1, while INT1
integrates, it sits 5 to 11 mV above VCM, and at the end of PHI2 3 to 5 mV
above. The frozen-phase reference transients of the loops bench show the same
in steady state: +10 mV at fast, +7 mV at typical and -1 mV at slow at the end
of PHI1. So this is an offset of the switched-capacitor CMFB in one phase,
not a slow start-up.

At fast and 70 C the OTAs balance with their CMFB node about 8 mV above
Vbn_load, and the switches that refresh Cs and connect it to the CMFB node
each leave channel charge on that node and on the lower plate of Cs every
period.

Attempts on the start-up row:

#. As first built, Cc = Cs = 0.2 pF with transmission gates of 0.3/0.6 um at
   L = 0.5 um on every CMFB switch: 125.6 us at fast.
#. Single minimum NMOS switches (0.15/0.13 um) on the CMFB node and on the
   lower plates of Cs, to cut their channel charge: worse. Both output common
   modes climbed by 15 mV over four periods and had not settled 130 us after
   RST. Reverted.

#. Loads of whole bias fingers summing to the tail, single NMOS switches of
   0.3u/0.5u on the low nodes and Cc = Cs = 2 units (doc/notes/cmfb_offset.rst),
   with RST released in the gap before PHI1: 31.8 us at fast, and a steady
   common-mode error of 5.9 mV at worst (startup bench with int1 extracted,
   a run of 2026-12-25 before the final CI run). Met.

The startup bench now runs 8 periods past RST and prints the steady error of
each integrator at the end of each phase, which a project row holds within
10 mV at every corner.
