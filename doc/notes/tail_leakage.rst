Tail units leaking in power-down
================================

With the NMOS-input OTAs the power-down current at fast (ff, 1.32 V, 70 C)
read 45.5 nA against the project's 40 nA (pd_current, schematic, `signoff
sim` on the branch of the NMOS-input OTA).

Cause
-----

The kit's lv NMOS has a threshold near 0.14 V at ff and 70 C, so an off tail
unit (Vgs = 0) still conducts in weak inversion, and its drain-induced
barrier lowering grows with Vds. One 1u/2u unit with 1.32 V across it leaks
5.1 nA there, a 0.3u/0.13u switch 0.3 nA. In power-down vbp_cas is parked
at VDDA, so the tail unit of the vbp_cas branch had the whole supply across
it, and the two tail units that bias the RST buffer saw nearly as much,
because RST is high in power-down and kept their enable switch on. The OTA
tails themselves are safe, because their stacks are closed by the off
PMOS loads.

Fix
---

Each of those branches has a minimum-length switch gated by pdb in series
(XN1S and XE0), which takes the supply in power-down. pd_current fell to
31.1 nA at fast. The tail units have since grown to 8u/2u, which would leak
eight times as much without the switches.
