kutla-biquad datasheet
======================

kutla-biquad is a fully differential switched-capacitor second-order
Butterworth low-pass with its -3 dB corner at 1.00 kHz, clocked at 1.024 MHz
and sampling at 32 kS/s. It drives the sampler of a 10-bit ADC and draws
under 4 uW from 1.2 V. It is built in IHP SG13G2 with sg13_lv MOS devices and
cap_cmim capacitors.

Every figure below comes from the schematic of the whole filter (transistors,
MIM arrays with estimated wire loads, the phase generator in co-simulation),
from the signoff run named in the table. No layout has been drawn and no
extracted netlist simulated yet. The real-number model does not exist yet.

.. image:: response.png
   :alt: fitted and designed response, and the step at the ADC instant

Pins
----

===============  =========  =====================================================
Pin              Direction  Function
===============  =========  =====================================================
VINP, VINN       in         differential input, 0.6 Vpp full scale around VCM
VOUTP, VOUTN     out        differential output around VCM, 2 pF per side
VCM              in         VDDA/2, bottom-plate reference and output common mode
IBIAS            in         100 nA sourced into the pin
PD               in         power-down, active high
PHI1, PHI1E,     in         phases from the phase generator, logic level
PHI2, PHI2E,
RST
VDDA, VSSA       supply     1.08 V to 1.32 V
===============  =========  =====================================================

The phase generator (rtl/phasegen.sv) divides CLK by 32. PHI1 is high for
counts 0 to 13 and PHI2 for 16 to 29. PHI1E and PHI2E fall one CLK cycle
earlier. RST is high while PD is high and for two periods after it falls.
VOUT is valid at the falling edge of PHI1, while INT2 holds.

Operating conditions
--------------------

==========  ========  ========  ========  =====  ===========
Corner      Process   VDDA      Temp      MIM    Resistors
==========  ========  ========  ========  =====  ===========
typ         tt        1.20 V    27 C      typ    typ
slow        ss        1.08 V    0 C       wcs    wcs
fast        ff        1.32 V    70 C      bcs    bcs
==========  ========  ========  ========  =====  ===========

Performance
-----------

PERFORMANCE_TABLE

Not run yet
-----------

- Layout of INT1, its DRC, LVS and extraction, and the rows on the extracted
  netlist.
- The real-number model and its agreement with the transistors.
- The self-checking bench of the phase generator, its reset test and its
  OpenROAD flow.
- The planted faults.
- Long-record THD and SNR, which belong to the model.
