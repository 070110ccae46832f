Phase generator through the stock flow
======================================

With SAMPLE, the phase generator has 61 cells on sg13g2_stdcell
(1,226.5 um2) and goes through the stock OpenROAD flow of the kit in about
72 s of wall time and 71 s of CPU (`signoff sim ... phasegen_flow`,
2026-12-26). The worst slack is the hold slack at the fast corner,
+0.112 ns, from the RST flip-flop to the SAMPLE flip-flop, and routing leaves
no violation. Before SAMPLE it had 51 cells, and its worst slack was
+0.127 ns (2026-12-25).

Core snapped under 100 um
-------------------------

The first floorplan gave the core in round microns (20 to 120 um). The flow
snaps the core inwards to the site width (0.48 um) and the row height
(3.78 um), with only a warning (IFP-0028), which left a core of 99.84 by
94.50 um, under the 100 um that the platform's power ring needs. The corners
of the die and the core now sit on the site and row grid (a core of 100.32
by 102.06 um, more than 20 um inside the die), so nothing snaps.

OpenSTA crash
-------------

In the plain `sta` binary, `sta::max_fanout_violation_count` stopped with a
segmentation fault on the routed design. The bench counts the rows of
`report_check_types -violators` for slew, capacitance and fanout instead, and
prints them as electrical_violations.
