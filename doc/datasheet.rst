kutla-biquad datasheet
======================

kutla-biquad is a fully differential switched-capacitor second-order
Butterworth low-pass with its -3 dB corner at 1.00 kHz, clocked at 1.024 MHz
and sampling at 32 kS/s. It drives the sampler of a 10-bit ADC and draws
about 4 uW from 1.2 V (4.03 uW at typ in the run of the performance
table). It is built in IHP SG13G2 with sg13_lv MOS devices and cap_cmim
capacitors.

Every figure below comes from the whole filter with its first integrator
extracted from the drawn layout (capacitance only), the second integrator,
the bias cell and the clock drivers on the schematic, and the phase
generator in co-simulation, from the run named in the table. The
real-number model does not exist yet.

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

CI run of ``.ci/run`` on commit 55e8830, on a clean clone, 2026-12-25;
int1 extracted. Noise is an estimate from .noise plus sampled kT/C (README
says what it counts).

=============================================  ===============  ==========  ==========  ==========
Parameter                                      Limit            typ         slow        fast
=============================================  ===============  ==========  ==========  ==========
-3 dB corner, fitted from a full-scale step    960 to 1040 Hz   1000.3 Hz   1000.2 Hz   1000.0 Hz
-3 dB corner, 8 mismatch samples at typ        960 to 1040 Hz   999.7 to
                                                                1000.8 Hz
DC gain                                        within 0.3 dB    -0.005 dB   -0.004 dB   -0.008 dB
pole Q                                         0.686 to 0.728   0.709       0.709       0.708
attenuation at 4 kHz against 500 Hz            20 dB or more    23.46 dB    23.46 dB    23.46 dB
THD, 0.6 Vpp differential at 500 Hz            -50 dB           -91.5 dB    -92.6 dB    -89.5 dB
output noise, 0 to 16 kHz, 70 C (estimate)     100 uVrms        77.1        74.2        80.7
settling to 0.1 %, INT1 / INT2 (us)            10 us at slow    5.2 / 7.5   5.3 / 7.7   5.3 / 7.7
supply power with IBIAS                        5 uW at typ      4.03 uW     3.62 uW     4.44 uW
differential phase margin, worst of 12         60 deg           85.3 deg    85.2 deg    85.5 deg
common-mode phase margin, worst of 12          45 deg           82.2 deg    82.2 deg    82.2 deg
start-up after PD falls                        100 us           63.1 us     78.7 us     31.9 us
output common-mode error after RST             10 mV            4.7 mV      1.3 mV      5.8 mV
=============================================  ===============  ==========  ==========  ==========

The drawn int1 covers 63,416 um² (signoff run of signoff/int1.toml in the
same CI run) and passes DRC and LVS.

.. image:: int1.png
   :alt: the drawn first integrator

Not run yet
-----------

- The real-number model and its agreement with the transistors.
- The self-checking bench of the phase generator, its reset test and its
  OpenROAD flow.
- The planted faults of the model and of the logic. Two planted faults run
  and are caught: an open in int1's layout (lvs) and an OTA2 cascode-bias
  slip (ota_gain).
- Long-record THD and SNR, which belong to the model.
- The noise stretch goal of 70 uVrms is missed (80.7 uVrms at fast).
