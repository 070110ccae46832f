Faults met while drawing int1
=============================

layout/int1.py was brought to a clean DRC and LVS of signoff/int1.toml
through the faults below. Each was found by the kit's DRC deck, by the
LVS match of signoff or by the picture, and mended in the script.

- A pSD notch between stacked switch PMOS devices broke the implant rules.
  One pSD strip now covers each switch column.
- Contacts crowded at the corners of the tap rings. The side strips now stop
  short of the corners.
- A contact pad was under the Metal1 minimum area. The pad is now slightly
  larger.
- A Metal3 riser shorted the CMFB's load bias line (vbp_load, then named
  vbn_load) to cmfb. Its via now sits below the last CMFB switch.
- A spine stopped above its join line, which split C1N and C4N. Spines now
  reach their join lines.
- CMFB spines stopped at their lowest connection. They now span from the
  lowest to the highest.
- The kit's PCells draw Activ and GatPoly in several overlapping pieces, and
  the script's shape query read them unmerged. The first five-finger cascode
  rows took a 0.3 um contact square for the device width and overlapped at
  the axis, as the picture showed before any check ran. The query now merges
  each layer.
- The first Metal1 jog from the N-side CMFB n-tap to the old PMOS tail ring
  was 0.1 um short of the ring's side strip and left an M1.b notch
  (0.18 um). That jog went with the ring in the NMOS-input redraw below.

Matching
--------

The input pair is one ABBA row of 5u/3u fingers with a dummy of the same
size at each end, and its two centroids are exact. The loads are one row of
0.25u/8u fingers with a dummy at each end. Their fixed parts are exact, but
the CMFB parts have three fingers a side, so they cannot be exactly
common-centroid in one row of ten. Their centroids sit about 0.17 finger
pitch from the centre.

The extraction (capacitance only) shows the fringe between each CA's plates
adding about 107 fF per side (0.7 % of CA), C1 and C4 each about 0.5 %, and
74 fF between inn and inp, mostly between neighbouring P and N plates. The
Metal2 lines over the input pair and the loads were reordered so that tail
and cmfb sit between the two drains. Before that, cmfb coupled 18 fF to yp
and 1 fF to yn. It now couples 10.0 fF to yn and 9.6 fF to yp.

NMOS-input OTA
--------------

OTA1 became an NMOS-input telescopic cascode, so everything of the OTA was
redrawn. The capacitor array, the joins, the twenty transmission gates, the
CMFB capacitors and switches and the bus keep their drawing, and the CMFB's
refresh level and the four bias labels follow the new port names (vbn_tail,
vbn_cas, vbp_cas, vbp_load).

From the top, between the two CMFB columns:

- The input pair under a p-tap strip on VSSA, which takes three Metal3
  risers up to the VSSA line. An NMOS pair needs no well, so the n-tap ring
  on tail is gone. With 3 um gates the row and its dummies span 76.3 um,
  which just fits between the two columns of CMFB lines.
- The tail, ten 8u/2u fingers, left of the bus and the CMFB lines where the
  old tail ring was. Its p-tap strip lies right under the VSSA line, which
  takes it by two via stacks. The fingers cross the pair's tail line, which
  runs on Metal2 under the CMFB lines to the pair, and the drains' vias sit
  on that line.
- The NMOS cascodes, five 10u/3u fingers a side with their drains towards
  the axis, 1 um under the pair. Their sources rise on Metal3 to xn and xp.
- The PMOS cascodes, five 7.2u/0.5u fingers a side, in the n-tap ring on
  VDDA, with their sources dropping on Metal3 to yn and yp of the load row.
  The ring is 1.3 um under the NMOS cascodes, so its nBuLay stays the 1 um
  of NBL.e from their N+. The kit's deck did not flag a trial at 0.66 um,
  but we keep the rule's 1 um. The drains' Metal4 line sits 2.8 um up the
  devices, and the v1n and v1p spines reach down to it.
- The loads, twelve 0.25u/8u PMOS fingers in pairs that share a source, in
  their own NWell over an n-tap strip on VDDA. The p-tap strip on VSSA under
  them is 0.56 um from that well's nBuLay (NBL.f asks 0.5) and carries the
  Metal1 VSSA line across the cell.

VDDA reaches the PMOS ring by the drop that fed it before, moved to
x = 101.0 um between the NMOS cascodes' drain pads, and the ring passes it
on to the load well's n-taps by one Metal3 riser at the axis. Each CMFB
n-tap now reaches VDDA by Metal3 up to the OTA's top and Metal2 across VSSA,
since the N side used to land on the tail ring. VSSA stays the only net
that ties the substrate.

The redraw grew the cell by 1.92 um in height for the load well's n-tap
strip and the p-tap strip under it.

Faults met in this redraw
~~~~~~~~~~~~~~~~~~~~~~~~~

DRC, LVS and `make rules` passed on the first run of the redrawn script.
Two things needed mending.

- tests/faults/int1_open.patch no longer applied, so the faults check of
  `signoff run` ended in an error instead of a catch. The patch still leaves
  out the Metal2 to Metal3 via where each CMFB column's load bias line comes
  down onto the load row's line, now named vbp_load and 29 lines further
  down. lvs catches it and finds port vbp_load short of three CMFB switch
  NMOS devices.
- The load fingers' own pSD stop 0.24 um apart across the 0.6 um gaps
  between finger pairs, where pSD.b asks 0.31 um. A trial drawing without a
  common strip gave five pSD.b violations in the kit's deck, so one pSD strip
  covers the whole row.

Wider tail and cascode units
----------------------------

The schematic then moved the tail, the NMOS cascodes and the PMOS cascodes
deeper into weak inversion for a lower saturation voltage. Their units grew
from 1u/2u to 8u/2u, from 5.3u/3u to 10u/3u and from 3.6u/0.5u to
7.2u/0.5u. Only the finger widths changed, so every row keeps its fingers,
its pitch and its x positions, and the VDDA drop still passes between the
NMOS cascodes' drain pads.

- The tail's 1 um fingers used to sit on the pair's tail line with their
  p-taps above them. The 8 um fingers now span y = -56.6 to -48.6 um under
  the supply lines, the tail line at -53.5 um crosses them, and their p-taps
  lie under the VSSA line. The two Metal3 risers from the old p-taps went
  away.
- The NMOS cascodes grow down from their top, which stays 1 um under the
  pair, so their sources keep their Metal2 line and risers. Their lowest
  corner is now 17.4 um from the pair's p-taps, against 12.7 um before,
  where LU.b allows 20 um.
- The PMOS ring and everything below it moved down 8.3 um, of which 4.7 um
  are the NMOS cascodes' and 3.6 um the PMOS cascodes' growth. The output
  spines now end under the PMOS drains' Metal4 line, which moved down with
  the ring. The output jog from each CMFB column stays at y = -67.5 um, over
  the NMOS cascodes' gate line and 0.6 um clear of their drains' Metal4.

The cell is 8.3 um taller, so its area grew by 1,982 um2 to 65,856 um2.
DRC, LVS and `make rules` passed on the first run of the resized script,
and no fault was met. The hunk of tests/faults/int1_open.patch moved down
two lines with the edit, so its line numbers were brought up to date.

Figures
-------

The figures below come from `signoff run signoff/int1.toml` on commits
024310d (the PMOS-input drawing), 9cb0995 (the NMOS-input redraw) and
7be3308 (the wider units). The schematic differs from one commit to the
next, so the settling figures differ through the circuit as well as the
drawing.

=====================  =====================  =====================  =====================
Figure                 commit 024310d         commit 9cb0995         commit 7be3308
=====================  =====================  =====================  =====================
DRC                    clean                  clean                  clean
LVS                    328 devices, 24 ports  328 devices, 24 ports  328 devices, 24 ports
int1.area_um2          63,416                 63,874                 65,856
Wiring capacitance     2,312 fF               2,274 fF               2,318 fF
settle_us at slow      7.33                   7.13                   7.13
step_share at slow     1.002                  1.001                  1.001
=====================  =====================  =====================  =====================

`make rules` is clean on all twelve rules. The planted open via of
tests/faults/int1_open.patch is caught by lvs, which finds port vbp_load
short of three CMFB switch NMOS devices.

The wiring capacitance of the OTA nets (each net's sum over the extraction's
capacitors) is given below. In the NMOS-input redraw the tail carried
29.8 fF, against 72.4 fF when the pair sat in a well on tail. The wider
units add most on the three bias nets, most of it to the supply that ties
each device's body. The tail bias now carries 27.4 fF on 8u fingers, close
to the 28.1 fF of the PMOS tail's 8u fingers and against 9.1 fF on 1u
fingers.

==========  ==============  ==============
Net         9cb0995, fF     7be3308, fF
==========  ==============  ==============
tail        29.8            32.8
xn, xp      17.3, 17.5      18.5, 18.8
yn, yp      18.0, 18.4      19.4, 19.7
vbn_tail    9.1             27.4
vbn_cas     29.6            46.2
vbp_cas     6.4             9.4
vbp_load    21.6            22.6
cmfb        59.3            60.4
v1n, v1p    485.2, 490.3    488.3, 493.2
==========  ==============  ==============

doc/int1.png is the drawing of 7be3308, rendered by layout/plot.py and
titled with its area by plot_int1 of kutla.datasheet.
