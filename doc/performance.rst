.. Typed out by python3 -m kutla.datasheet from the run below; edit the script, not this file.

Figures of the CI run of .ci/run on commit b6f8b39, on a clean clone with an empty HOME, 2026-12-25.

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
     - 1,000.3
     - 1,000.2
     - 1,000.0
     - extracted
     - met
   * - -3 dB corner fitted from the step response, under mismatch
     - 960 to 1040 Hz
     - 999.7 to 1,000.8 (8 samples)
     -
     -
     - extracted
     - met
   * - DC gain fitted from the step response
     - -0.3 to 0.3 dB
     - -0.0047
     - -0.0035
     - -0.0082
     - extracted
     - met
   * - integrator step settling to 0.1%, each integrator
     - 10 us or less
     -
     - 7.705
     -
     - extracted
     - met
   * - differential output noise 0 to 16 kHz, hot; an estimate from .noise plus sampled kT/C
     - 100 uVrms or less
     - 77.15 (temp=70)
     - 74.28 (temp=70)
     - 80.78 (temp=70)
     - extracted, estimate
     - met
   * - stretch goal for the output noise, hot
     - 70 uVrms or less
     - 77.15 (temp=70)
     - 74.28 (temp=70)
     - 80.78 (temp=70)
     - extracted, estimate
     - stretch, missed
   * - THD at 0.6 Vpp differential and 500 Hz
     - -50 dB or less
     - -91.5
     - -92.65
     - -89.45
     - extracted
     - met
   * - stretch goal for THD at typical
     - -60 dB or less
     - -91.5
     -
     -
     - extracted
     - stretch, met
   * - analog supply power from a transient, with the bias reference
     - 5 uW or less
     - 4.031
     -
     -
     - extracted
     - met
   * - differential loop phase margin of each integrator, in both phases
     - 60 deg or more
     - 85.27
     - 85.16
     - 85.51
     - extracted
     - met
   * - common-mode feedback loop phase margin of each integrator, in both phases
     - 45 deg or more
     - 82.23
     - 82.24
     - 82.22
     - extracted
     - met
   * - start-up from zero current after PD release, until every OTA tail is within 5% of its design current and every OTA input and output common mode is within 10 mV of VICM and VCM, after RST too
     - 100 us or less
     - 63.1
     - 78.73
     - 31.85
     - extracted
     - met
   * - model -3 dB corner against the transistors at the same corner
     - 2 % or less
     - 0.01392
     - 0.00693
     - 0.00822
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
     - 0.1274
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
     - 0.7085
     - 0.7085
     - 0.7084
     - extracted
     - met
   * - each integrator's measured step against its full-scale step, so settling is judged on a full-scale step
     - 0.95 or more
     - 0.9914
     - 0.9915
     - 0.9909
     - extracted
     - met
   * - steady output common mode of each integrator against VCM at the end of each phase, both start-up runs
     - 10 mV or less
     - 4.662
     - 1.337
     - 5.799
     - extracted
     - met
   * - RST falls inside the gap before PHI1, at least half a clock ahead of it
     - 0.5 to 1.95 us
     - 0.976
     - 0.979
     - 0.978
     - extracted
     - met
   * - series time constant of the two switches of the largest branch (C2) at VCM and VICM
     - 0.15 us or less
     - 0.05562
     - 0.1209
     - 0.03306
     - schematic
     - met
   * - OTA1 open-loop gain at +-0.15 V per side around VCM, the worse end
     - 50 dB or more
     - 72.51
     - 72.18
     - 71.81
     - schematic
     - met
   * - OTA2 open-loop gain at +-0.15 V per side around VCM, the worse end
     - 50 dB or more
     - 73.27
     - 72.92
     - 72.46
     - schematic
     - met
   * - worst 10-90 % edge of any switch driver output into 24 gates and 0.1 pF
     - 20 ns or less
     - 2.645
     - 4.199
     - 1.827
     - schematic
     - met
   * - bias generator start-up from zero current after PD falls, inside RST
     - 60 us or less
     - 31.38
     - 36.4
     - 24.56
     - schematic
     - met
   * - -3 dB corner of the model's own step, which sees a slip in a capacitor array that the agreement row cannot
     - 960 to 1040 Hz
     - 1,000.1
     - 1,000.3
     - 1,000.0
     - model
     - met
   * - pole Q of the model's own step
     - 0.686 to 0.728
     - 0.7085
     - 0.7085
     - 0.7084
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
   * - OTA1 open-loop gain at +-0.15 V per side, slow and hot
     - 50 dB or more
     -
     - 61.89 (temp=70)
     -
     - schematic
     - met
   * - OTA2 open-loop gain at +-0.15 V per side, slow and hot
     - 50 dB or more
     -
     - 61.64 (temp=70)
     -
     - schematic
     - met
   * - bias generator start-up from zero current, slow and hot
     - 60 us or less
     -
     - 36.4 (temp=70)
     -
     - schematic
     - met
   * - series switch time constant of the largest branch, fast and hot at 1.08 V
     - 0.15 us or less
     -
     -
     - 0.04866 (vdd=1.08)
     - schematic
     - met
   * - worst switch driver edge, slow and hot
     - 20 ns or less
     -
     - 4.38 (temp=70)
     -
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
     - 14.27
     - 15.57
     - 12.44
   * - OTA1 A0 at mid swing (dB)
     - 73.24
     - 73.39
     - 72.43
   * - OTA1 A0 at +-0.15 V per side (dB)
     - 72.51
     - 72.18
     - 71.81
   * - OTA1 n_f
     - 1.433
     - 1.422
     - 1.45
   * - OTA1 white input noise (nV/rtHz)
     - 57.7
     - 52.5
     - 66.48
   * - OTA2 gm (uS)
     - 25.66
     - 28.01
     - 22.36
   * - OTA2 A0 at mid swing (dB)
     - 74.02
     - 74.21
     - 73.11
   * - OTA2 A0 at +-0.15 V per side (dB)
     - 73.27
     - 72.92
     - 72.46
   * - OTA2 n_f
     - 1.433
     - 1.423
     - 1.451
   * - OTA2 white input noise (nV/rtHz)
     - 43.03
     - 39.15
     - 49.59
   * - INT1 feedback factor
     - 0.7614
     - 0.764
     - 0.7584
   * - INT1 time constant (us)
     - 0.8063
     - 0.8015
     - 0.8464
   * - INT2 feedback factor
     - 0.6478
     - 0.6496
     - 0.6458
   * - INT2 time constant (us)
     - 0.9882
     - 0.9795
     - 1.041
   * - model -3 dB corner (Hz)
     - 1,000.1
     - 1,000.3
     - 1,000.0
   * - model Q
     - 0.7085
     - 0.7085
     - 0.7084
   * - transistor step -3 dB corner (Hz)
     - 1,000.3
     - 1,000.2
     - 1,000.0
   * - model against transistors (%)
     - 0.01392
     - 0.00693
     - 0.00822
   * - model THD, long record (dB)
     - -93.62
     - -93.28
     - -92.77
   * - model THD, long record without noise (dB)
     - -105.7
     - -101.1
     - -106.2
   * - model SNR, 0 to 16 kHz (dB)
     - 68.87
     - 69.63
     - 67.88

Phase generator after the stock flow (phasegen_flow, slow and fast Liberty with a 5 % derate):

.. list-table::
   :header-rows: 1

   * - Figure
     - value
   * - setup slack, slow (ns)
     - 243.1
   * - hold slack, slow (ns)
     - 0.3688
   * - setup slack, fast (ns)
     - 243.6
   * - hold slack, fast (ns)
     - 0.1274
   * - routing and antenna violations
     - 0
   * - slew, load and fanout violations
     - 0
   * - cells
     - 51
   * - cell area (um²)
     - 1,095.9
   * - core area (um²)
     - 10,238.7
   * - testbench failures on the routed netlist
     - 0
   * - checks on the routed netlist
     - 6,805
