.. Typed out by python3 -m kutla.datasheet from the run below; edit the script, not this file.

Figures of the CI run of .ci/run on commit c3efbca, 2026-12-26.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
     - Source
     - Status
   * - 4 kHz attenuation against 500 Hz, whole circuit with its logic, typical
     - 20 dB or more
     - 23.46
     -
     -
     - extracted
     - met
   * - 4 kHz attenuation against 500 Hz, whole circuit with its logic
     - 20 dB or more
     - 23.46
     - 23.46
     - 23.46
     - extracted
     - met
   * - -3 dB corner fitted from the step response
     - 960 to 1040 Hz
     - 1,000.0
     - 1,000.0
     - 999.8
     - extracted
     - met
   * - -3 dB corner fitted from the step response, under mismatch
     - 960 to 1040 Hz
     - 999.8 to 1,000.3 (8 samples)
     -
     -
     - extracted
     - met
   * - DC gain fitted from the step response
     - -0.3 to 0.3 dB
     - -0.005
     - -0.0045
     - -0.0086
     - extracted
     - met
   * - integrator step settling to 0.1%, each integrator
     - 10 us or less
     -
     - 7.24
     -
     - extracted
     - met
   * - differential output noise 0 to 16 kHz, hot; an estimate from .noise plus sampled kT/C
     - 100 uVrms or less
     - 85.42 (temp=70)
     - 82.05 (temp=70)
     - 89.52 (temp=70)
     - extracted, estimate
     - met
   * - stretch goal for the output noise, hot
     - 70 uVrms or less
     - 85.42 (temp=70)
     - 82.05 (temp=70)
     - 89.52 (temp=70)
     - extracted, estimate
     - stretch, missed
   * - THD at 0.6 Vpp differential and 500 Hz
     - -50 dB or less
     - -94.09
     - -93.77
     - -92.04
     - extracted
     - met
   * - stretch goal for THD at typical
     - -60 dB or less
     - -94.09
     -
     -
     - extracted
     - stretch, met
   * - analog supply power from a transient, with the bias reference
     - 5 uW or less
     - 4.283
     -
     -
     - extracted
     - met
   * - differential loop phase margin of each integrator, in both phases
     - 60 deg or more
     - 85.76
     - 85.69
     - 85.93
     - extracted
     - met
   * - common-mode feedback loop phase margin of each integrator, in both phases
     - 45 deg or more
     - 83.85
     - 83.87
     - 83.88
     - extracted
     - met
   * - start-up from zero current after PD release, until every OTA tail is within 5% of its design current and every OTA input and output common mode is within 10 mV of VICM and VCM, after RST too
     - 100 us or less
     - 47.39
     - 63.02
     - 31.77
     - extracted
     - met
   * - model -3 dB corner against the transistors at the same corner
     - 2 % or less
     - 0.009496
     - 0.0007376
     - 0.004798
     - model against extracted
     - met
   * - self-checking bench and reset test of the phase generator in Icarus
     - 0 or less
     - 0
     -
     -
     - RTL
     - met
   * - setup and hold slack of the routed phase generator at the slow and fast corners with a 5% derate
     - 0 ns or more
     - 0.1116
     -
     -
     - routed netlist
     - met
   * - routing violations of the phase generator after the stock flow
     - 0 or less
     - 0
     -
     -
     - routed netlist
     - met
   * - pole Q of the fitted step response, Butterworth 0.707 within 3 %; a delay-free damping branch gives 0.80
     - 0.686 to 0.728
     - 0.7084
     - 0.7084
     - 0.7083
     - extracted
     - met
   * - each integrator's measured step against its full-scale step, so settling is judged on a full-scale step
     - 0.95 or more
     - 0.9912
     - 0.9913
     - 0.9905
     - extracted
     - met
   * - steady output common mode of each integrator against VCM at the end of each phase, both start-up runs
     - 10 mV or less
     - 6.598
     - 2.807
     - 9.734
     - extracted
     - met
   * - RST falls inside the gap before PHI1, at least half a clock ahead of it
     - 0.5 to 1.95 us
     - 0.977
     - 0.978
     - 0.977
     - extracted
     - met
   * - series time constant of the two switches of the largest branch (C2) at VCM and VICM
     - 0.15 us or less
     - 0.05597
     - 0.1263
     - 0.0331
     - schematic
     - met
   * - OTA1 open-loop gain at +-0.15 V per side around VCM, the worse end
     - 50 dB or more
     - 70.38
     - 70.51
     - 69.68
     - schematic
     - met
   * - OTA2 open-loop gain at +-0.15 V per side around VCM, the worse end
     - 50 dB or more
     - 70.38
     - 70.51
     - 69.68
     - schematic
     - met
   * - worst 10-90 % edge of any switch driver output into 24 gates and 0.1 pF
     - 20 ns or less
     - 2.643
     - 4.2
     - 1.828
     - schematic
     - met
   * - bias generator start-up from zero current after PD falls, inside RST
     - 60 us or less
     - 27.84
     - 34.28
     - 20.12
     - schematic
     - met
   * - analog supply current in power-down from a transient, with the bias reference
     - 40 nA or less
     -
     -
     - 26.44
     -
     - met
   * - -3 dB corner of the model's own step, which sees a slip in a capacitor array that the agreement row cannot
     - 960 to 1040 Hz
     - 999.9
     - 1,000.0
     - 999.8
     - model
     - met
   * - pole Q of the model's own step
     - 0.686 to 0.728
     - 0.7083
     - 0.7084
     - 0.7083
     - model
     - met
   * - the self-checking bench and reset test on the flow's netlist with the kit's cell models
     - 0 or less
     - 0
     -
     -
     - routed netlist
     - met
   * - slew, capacitance and fanout violations of the routed phase generator
     - 0 or less
     - 0
     -
     -
     - routed netlist
     - met
   * - worst Vds minus Vdsat of any device of each OTA at +-0.15 V per side around VCM
     - 0 mV or more
     - 8.719
     - 10.63
     - 5.501
     - schematic
     - met
   * - integrator step settling to 0.1 % of the full-scale step, slowest phase of each integrator, slow and hot
     - 10 us or less
     -
     - 8.632 (temp=70)
     -
     - extracted
     - met
   * - THD at 0.6 Vpp differential and 500 Hz, slow and hot
     - -50 dB or less
     -
     - -91.82 (temp=70)
     -
     - extracted
     - met
   * - worst Vds minus Vdsat of any device of each OTA at +-0.15 V per side, slow and hot
     - 0 mV or more
     -
     - 5.41 (temp=70)
     -
     - schematic
     - met
   * - OTA1 open-loop gain at +-0.15 V per side, slow and hot
     - 50 dB or more
     -
     - 66.97 (temp=70)
     -
     - schematic
     - met
   * - OTA2 open-loop gain at +-0.15 V per side, slow and hot
     - 50 dB or more
     -
     - 66.97 (temp=70)
     -
     - schematic
     - met
   * - bias generator start-up from zero current, slow and hot
     - 60 us or less
     -
     - 32.2 (temp=70)
     -
     - schematic
     - met
   * - series switch time constant of the largest branch, fast and hot at 1.08 V
     - 0.15 us or less
     -
     -
     - 0.04881 (vdd=1.08)
     - schematic
     - met
   * - worst switch driver edge, slow and hot
     - 20 ns or less
     -
     - 4.383 (temp=70)
     -
     - schematic
     - met
   * - worst Vds minus Vdsat of any device of each OTA at +-0.15 V per side, fast and cold at 1.08 V
     - 0 mV or more
     -
     -
     - 5.131 (temp=0 vdd=1.08)
     - schematic
     - met
   * - worst Vds minus Vdsat of any device of each OTA at +-0.15 V per side, fast and hot at 1.08 V
     - 0 mV or more
     -
     -
     - 5.171 (vdd=1.08)
     - schematic
     - met

Model parameters and figures from the model bench, as it measured them at each corner (block simulations on the schematic OTAs, capacitors from the netlist with int1 extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - unit capacitor (fF)
     - 200.2
     - 220.0
     - 180.4
   * - OTA1 gm (uS)
     - 14.22
     - 15.49
     - 12.47
   * - OTA1 A0 at mid swing (dB)
     - 70.91
     - 71.07
     - 70.24
   * - OTA1 A0 at +-0.15 V per side (dB)
     - 70.38
     - 70.51
     - 69.68
   * - OTA1 n_f
     - 2.159
     - 2.144
     - 2.182
   * - OTA1 white input noise (nV/rtHz)
     - 57.92
     - 52.75
     - 66.5
   * - OTA2 gm (uS)
     - 28.44
     - 30.99
     - 24.94
   * - OTA2 A0 at mid swing (dB)
     - 70.91
     - 71.07
     - 70.24
   * - OTA2 A0 at +-0.15 V per side (dB)
     - 70.38
     - 70.51
     - 69.68
   * - OTA2 n_f
     - 2.159
     - 2.144
     - 2.182
   * - OTA2 white input noise (nV/rtHz)
     - 40.96
     - 37.3
     - 47.02
   * - INT1 feedback factor
     - 0.7615
     - 0.7641
     - 0.7585
   * - INT1 time constant (us)
     - 0.8089
     - 0.8053
     - 0.8442
   * - INT2 feedback factor
     - 0.6457
     - 0.6477
     - 0.6435
   * - INT2 time constant (us)
     - 0.7875
     - 0.7901
     - 0.8143
   * - model -3 dB corner (Hz)
     - 999.9
     - 1,000.0
     - 999.8
   * - model Q
     - 0.7083
     - 0.7084
     - 0.7083
   * - transistor step -3 dB corner (Hz)
     - 1,000.0
     - 1,000.0
     - 999.8
   * - model against transistors (%)
     - 0.009496
     - 0.0007376
     - 0.004798
   * - model THD, long record (dB)
     - -95.66
     - -96.36
     - -94.63
   * - model THD, long record without noise (dB)
     - -105.9
     - -105.7
     - -104.9
   * - model SNR, 0 to 16 kHz (dB)
     - 67.98
     - 68.77
     - 66.96

Differential output offset over the 8 mismatch samples of the step at typ (offset_mv, the constant term of each sample's step fit, with int1 extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - value
   * - mean (mV)
     - -0.2185
   * - standard deviation, n - 1 (mV)
     - 0.4998

Phase generator after the stock flow (phasegen_flow, slow and fast Liberty with a 5 % derate):

.. list-table::
   :header-rows: 1

   * - Figure
     - value
   * - setup slack, slow (ns)
     - 243.1
   * - hold slack, slow (ns)
     - 0.3319
   * - setup slack, fast (ns)
     - 243.6
   * - hold slack, fast (ns)
     - 0.1116
   * - routing and antenna violations
     - 0
   * - slew, load and fanout violations
     - 0
   * - cells
     - 61
   * - cell area (um²)
     - 1,226.5
   * - core area (um²)
     - 10,238.7
   * - testbench failures on the routed netlist
     - 0
   * - checks on the routed netlist
     - 9,742
