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
