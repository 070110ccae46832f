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

The plot is written by ``make main`` (kutla/plot.py) from the step run at the
typical corner: the response of the second-order model fitted to the ADC
samples against the designed H(z), and the step itself at the ADC instant.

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

Schematic, signoff run of ``.ci/run`` on 2026-12-25. Noise is an estimate
from .noise plus sampled kT/C.

=============================================  ===============  ==========  ==========  ==========
Parameter                                      Limit            typ         slow        fast
=============================================  ===============  ==========  ==========  ==========
-3 dB corner, fitted from a full-scale step    960 to 1040 Hz   999.7 Hz    999.8 Hz    999.3 Hz
-3 dB corner, 8 mismatch samples at typ        960 to 1040 Hz   999.2 to
                                                                999.9 Hz
DC gain                                        within 0.3 dB    -0.004 dB   -0.004 dB   -0.007 dB
pole Q                                                          0.706       0.706       0.706
attenuation at 4 kHz against 500 Hz            20 dB or more    23.41 dB    23.41 dB    23.41 dB
THD, 0.6 Vpp differential at 500 Hz            -50 dB           -93.0 dB    -91.9 dB    -90.4 dB
output noise, 0 to 16 kHz, 70 C (estimate)     100 uVrms        76.7        73.1        80.7
settling to 0.1 %, INT1 / INT2                 10 us at slow    5.5 / 7.8   5.7 / 7.9   5.6 / 8.3
supply power with IBIAS                        5 uW at typ      3.66 uW     3.28 uW     4.04 uW
differential phase margin, worst loop          60 deg           84.2 deg    85.6 deg    84.0 deg
common-mode phase margin, worst loop           45 deg           78.0 deg    78.6 deg    76.6 deg
start-up after PD falls                        100 us           47.5 us     63.1 us     125.6 us
=============================================  ===============  ==========  ==========  ==========

The start-up time at fast misses the specification: after RST, the output
common mode of INT1 sits up to 11 mV above VCM at the end of PHI1, outside the
10 mV band of the definition. The filter response itself is not affected.

Not run yet
-----------

- Layout of INT1, its DRC, LVS and extraction, and the rows on the extracted
  netlist.
- The real-number model and its agreement with the transistors.
- The self-checking bench of the phase generator, its reset test and its
  OpenROAD flow.
- The planted faults.
- Long-record THD and SNR, which belong to the model.
