Faults met while drawing int1
=============================

layout/int1.py was brought to a clean DRC and LVS of signoff/int1.toml
through the faults below. Each was found by the kit's DRC deck or by the
LVS match of signoff and mended in the script.

- A pSD notch between stacked switch PMOS devices broke the implant rules.
  One pSD strip now covers each switch column.
- Contacts crowded at the corners of the tap rings. The side strips now stop
  short of the corners.
- A contact pad was under the Metal1 minimum area. The pad is now slightly
  larger.
- A Metal3 riser shorted vbn_load to cmfb. Its via now sits below the last
  CMFB switch.
- A spine stopped above its join line, which split C1N and C4N. Spines now
  reach their join lines.
- CMFB spines stopped at their lowest connection. They now span from the
  lowest to the highest.

Two devices of the schematic were changed to what can be drawn:

- The input pair's row-end dummies were tied to VDDA. Inside the pair's
  n-well, which sits at the tail, that would forward-bias their junctions,
  so they are tied to the tail.
- The CMFB load parts have three fingers a side, so they cannot be exactly
  common-centroid in one row of ten. Their centroids sit about 0.17 finger
  pitch from the centre; the fixed parts and the input pair are exact.

The extraction (capacitance only) shows the fringe between each CA's plates
adding about 107 fF per side (0.7 % of CA), C1 and C4 each about 0.5 %, and
74 fF between inn and inp, mostly between neighbouring P and N plates. The
Metal2 lines over the input pair and the loads were reordered so that tail
and cmfb sit between the two drains; before that, cmfb coupled 18 fF to yp
and 1 fF to yn.

Tail and cascodes at the near-weak-inversion sizes
--------------------------------------------------

OTA1's tail is now ten 8u/2u fingers and each cascode five fingers (3.6u/0.5u
PMOS, 2.66u/1.5u NMOS), so these three groups were redrawn. An XOR against the
previous drawing finds every difference between x = 20 and 118 um and between
y = -76 and -44 um, and the N-side CMFB tie below is the only change there
outside the three groups.

- The tail is twice as tall and about half as wide as before. Its ring no
  longer fits under the supply lines beside the pair, so it now sits left of
  the bus and the CMFB lines (x from 30.2 to 57.9 um) and grows up across the
  VDDA and VSSA lines. VDDA drops onto its left side by one via stack. The
  drains sit at the height of the pair's tail line, so one straight Metal2
  line joins tail and pair. The N-side CMFB n-tap, which used to land on the
  old ring, reaches the new one by a Metal1 jog.
- With five fingers a cascode has its source at one end and its drain at the
  other. The drains face the axis on both sides, so the rows stay mirrored.
  Sources join on Metal2 and drop on Metal3 from the outermost source strip
  to xn and xp (up) or yn and yp (down). Drains join on Metal4, which runs on
  to the v1n and v1p spines as before.
- The PMOS cascode ring is 1.35 um taller and keeps its 3.68 um to the pair's
  ring. The NMOS row keeps its base and gate line and is 0.665 um shorter, so
  its top now sits 0.35 um below the PMOS ring's NWell, where NW.d asks
  0.31 um. The loads and all below keep their places, and the area is
  unchanged.

One DRC fault and one script fault were met on the way:

- The kit's deck found one M1.b violation (0.18 um) at (57.85, -55.25). The
  first Metal1 jog from the CMFB n-tap was 0.6 um wide and stopped 0.1 um
  short of the tail ring's side strip, which left a notch. The jog is now
  0.8 um wide and meets the strip.
- The kit's PCells draw Activ and GatPoly in several overlapping pieces, and
  the script's shape query read them unmerged. The first cascode rows took a
  0.3 um contact square for the device width and overlapped at the axis, as
  the picture showed before any check ran. The query now merges each layer.

LVS matched on its first run. The figures below come from `signoff run
signoff/int1.toml` on commit 024310d (extracted layout, capacitance only,
settling at slow). The previous column is the CI run of b6f8b39, with the
previous OTA sizes in both schematic and layout, so its settling figures
differ through the circuit as well as the drawing.

=========================  =====================  =====================
Figure                     CI run of b6f8b39      commit 024310d
=========================  =====================  =====================
DRC                        clean                  clean
LVS                        328 devices, 24 ports  328 devices, 24 ports
int1.area_um2              63,416                 63,416
Wiring capacitance         2,308 fF               2,312 fF
settle_us at slow          7.27                   7.33
step_share at slow         1.002                  1.002
=========================  =====================  =====================

`make rules` is clean on all twelve rules. The planted open via of
tests/faults/int1_open.patch still applies (16 lines further down) and is
caught by lvs, which finds three CMFB switch NMOS devices off vbn_load.

`signoff extract` gives the wiring capacitance of the OTA nets below (each
net's sum over the extraction's capacitors), before for the drawing of
35542a1 against the OTA schematic of 733f6d6 and after for commit 024310d.
vbp_tail lost its 0.32 fF to phi1, phi2, phi2b and rst, which crossed the
old tail on Metal3.

==========  ============  ============
Net         before, fF    after, fF
==========  ============  ============
tail        70.8          72.4
xn, xp      15.6, 15.3    16.8, 16.5
vbp_tail    31.8          28.1
vbp_cas     3.8           6.5
vbn_cas     8.9           11.3
v1n, v1p    482.2, 487.3  484.5, 489.6
==========  ============  ============
