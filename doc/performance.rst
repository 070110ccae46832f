.. Typed out by python3 -m kutla.datasheet from the run below; edit the script, not this file.

Figures of the CI run of .ci/run on commit 99353ec, 2026-12-26.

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
     - 23.47
     -
     -
     - extracted
     - met
   * - 4 kHz attenuation against 500 Hz, whole circuit with its logic
     - 20 dB or more
     - 23.47
     - 23.47
     - 23.47
     - extracted
     - met
   * - -3 dB corner fitted from the step response
     - 960 to 1040 Hz
     - 998.2
     - 998.5
     - 997.3
     - extracted
     - met
   * - -3 dB corner fitted from the step response, under mismatch
     - 960 to 1040 Hz
     - 997.9 to 998.6 (8 samples)
     -
     -
     - extracted
     - met
   * - DC gain fitted from the step response
     - -0.3 to 0.3 dB
     - -0.0116
     - -0.0116
     - -0.031
     - extracted
     - met
   * - integrator step settling to 0.1%, each integrator
     - 10 us or less
     -
     - 6.663
     -
     - extracted
     - met
   * - differential output noise 0 to 16 kHz, hot; an estimate from .noise plus sampled kT/C
     - 100 uVrms or less
     - 76.1 (temp=70)
     - 73.11 (temp=70)
     - 80.77 (temp=70)
     - extracted, estimate
     - met
   * - stretch goal for the output noise, hot
     - 70 uVrms or less
     - 76.1 (temp=70)
     - 73.11 (temp=70)
     - 80.77 (temp=70)
     - extracted, estimate
     - stretch, missed
   * - THD at 0.6 Vpp differential and 500 Hz
     - -50 dB or less
     - -93.36
     - -90.4
     - -84.77
     - extracted
     - met
   * - stretch goal for THD at typical
     - -60 dB or less
     - -93.36
     -
     -
     - extracted
     - stretch, met
   * - analog supply power from a transient, with the bias reference
     - 5 uW or less
     - 4.472
     -
     -
     - extracted
     - met
   * - differential loop phase margin of each integrator, in both phases
     - 60 deg or more
     - 84.36
     - 84.34
     - 84.37
     - extracted
     - met
   * - common-mode feedback loop phase margin of each integrator, in both phases
     - 45 deg or more
     - 89.39
     - 89.59
     - 89.53
     - extracted
     - met
   * - start-up from zero current after PD release, until every OTA tail is within 5% of its design current and every OTA input and output common mode is within 10 mV of VICM and VCM, after RST too
     - 100 us or less
     - 31.77
     - 16.14
     - 16.14
     - extracted
     - met
   * - model -3 dB corner against the transistors at the same corner
     - 2 % or less
     - 0.04668
     - 0.03308
     - 0.1092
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
     - 0.7075
     - 0.7076
     - 0.7069
     - extracted
     - met
   * - each integrator's measured step against its full-scale step, so settling is judged on a full-scale step
     - 0.95 or more
     - 0.9882
     - 0.9891
     - 0.9839
     - extracted
     - met
   * - steady output common mode of each integrator against VCM at the end of each phase, both start-up runs
     - 10 mV or less
     - 1.706
     - 0.599
     - 5.848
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
     - 0.03761
     - 0.07484
     - 0.02364
     - schematic
     - met
   * - OTA1 open-loop gain at the full-scale swing of V1 around VCM (benches/swing.inc), the worse end
     - 50 dB or more
     - 61.22
     - 61.36
     - 60.31
     - schematic
     - met
   * - OTA2 open-loop gain at the full-scale swing of VOUT around VCM (benches/swing.inc), the worse end
     - 50 dB or more
     - 61.22
     - 61.36
     - 60.31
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
     - 10.4
     - 12.08
     - 10.3
     - schematic
     - met
   * - analog supply current in power-down from a transient, with the bias reference
     - 40 nA or less
     -
     -
     - 29.13
     -
     - met
   * - -3 dB corner of the model's own step, which sees a slip in a capacitor array that the agreement row cannot
     - 960 to 1040 Hz
     - 998.7
     - 998.8
     - 998.4
     - model
     - met
   * - pole Q of the model's own step
     - 0.686 to 0.728
     - 0.7076
     - 0.7076
     - 0.7075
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
   * - worst Vds minus Vdsat of any device of each OTA at the full-scale swing of its output around VCM
     - 0 mV or more
     - 7.015
     - 0.6679
     - 7.987
     - schematic
     - met
   * - integrator step settling to 0.1 % of the full-scale step, slowest phase of each integrator, slow and hot
     - 10 us or less
     -
     - 8.085 (temp=70)
     -
     - extracted
     - met
   * - THD at 0.6 Vpp differential and 500 Hz, slow and hot
     - -50 dB or less
     -
     - -90.28 (temp=70)
     -
     - extracted
     - met
   * - worst Vds minus Vdsat of any device of each OTA at full-scale swing, slow and hot
     - 0 mV or more
     -
     - 0.8489 (temp=70)
     -
     - schematic
     - met
   * - OTA1 open-loop gain at full-scale swing, slow and hot
     - 50 dB or more
     -
     - 56.05 (temp=70)
     -
     - schematic
     - met
   * - OTA2 open-loop gain at full-scale swing, slow and hot
     - 50 dB or more
     -
     - 56.01 (temp=70)
     -
     - schematic
     - met
   * - bias generator start-up from zero current, slow and hot
     - 60 us or less
     -
     - 13.3 (temp=70)
     -
     - schematic
     - met
   * - series switch time constant of the largest branch, fast and hot at 1.08 V
     - 0.15 us or less
     -
     -
     - 0.03445 (vdd=1.08)
     - schematic
     - met
   * - worst switch driver edge, slow and hot
     - 20 ns or less
     -
     - 4.383 (temp=70)
     -
     - schematic
     - met
   * - worst Vds minus Vdsat of any device of each OTA at full-scale swing, fast and cold at 1.08 V
     - 0 mV or more
     -
     -
     - 0.5345 (temp=0 vdd=1.08)
     - schematic
     - met
   * - worst Vds minus Vdsat of any device of each OTA at full-scale swing, fast and hot at 1.08 V
     - 0 mV or more
     -
     -
     - 1.432 (vdd=1.08)
     - schematic
     - met
   * - OTA1 noise factor from its .noise sweep
     - 1.5 or less
     - 1.442
     - 1.415
     - 1.481
     -
     - met
   * - OTA2 noise factor from its .noise sweep
     - 1.5 or less
     - 1.442
     - 1.415
     - 1.481
     -
     - met
   * - OTA1 noise factor, slow and hot
     - 1.5 or less
     -
     - 1.469 (temp=70)
     -
     -
     - met
   * - OTA2 noise factor, slow and hot
     - 1.5 or less
     -
     - 1.469 (temp=70)
     -
     -
     - met
   * - OTA1 noise factor, fast and hot at 1.08 V
     - 1.5 or less
     -
     -
     - 1.483 (vdd=1.08)
     -
     - met
   * - OTA2 noise factor, fast and hot at 1.08 V
     - 1.5 or less
     -
     -
     - 1.483 (vdd=1.08)
     -
     - met
   * - time from the bias cell's settling to RST's fall, VICM loaded by CA and CB of both integrators
     - 10 us or more
     - 52.1
     - 50.42
     - 52.2
     - schematic
     - met
   * - time from the bias cell's settling to RST's fall, slow and hot
     - 10 us or more
     -
     - 49.2 (temp=70)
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
     - 14.84
     - 16.2
     - 13.11
   * - OTA1 A0 at mid swing (dB)
     - 61.49
     - 61.63
     - 60.64
   * - OTA1 A0 at +-0.15 V per side (dB)
     - 61.26
     - 61.4
     - 60.36
   * - OTA1 n_f
     - 1.442
     - 1.415
     - 1.481
   * - OTA1 white input noise (nV/rtHz)
     - 46.35
     - 41.91
     - 53.42
   * - OTA2 gm (uS)
     - 29.67
     - 32.39
     - 26.23
   * - OTA2 A0 at mid swing (dB)
     - 61.49
     - 61.63
     - 60.64
   * - OTA2 A0 at +-0.15 V per side (dB)
     - 61.26
     - 61.4
     - 60.36
   * - OTA2 n_f
     - 1.442
     - 1.415
     - 1.481
   * - OTA2 white input noise (nV/rtHz)
     - 32.77
     - 29.64
     - 37.77
   * - INT1 feedback factor
     - 0.7665
     - 0.7689
     - 0.7636
   * - INT1 time constant (us)
     - 0.7638
     - 0.7593
     - 0.7908
   * - INT2 feedback factor
     - 0.6526
     - 0.6543
     - 0.6504
   * - INT2 time constant (us)
     - 0.7409
     - 0.7425
     - 0.7599
   * - model -3 dB corner (Hz)
     - 998.7
     - 998.8
     - 998.4
   * - model Q
     - 0.7076
     - 0.7076
     - 0.7075
   * - transistor step -3 dB corner (Hz)
     - 998.2
     - 998.5
     - 997.3
   * - model against transistors (%)
     - 0.04668
     - 0.03308
     - 0.1092
   * - model THD, long record (dB)
     - -96.44
     - -97.26
     - -95.09
   * - model THD, long record without noise (dB)
     - -103.8
     - -104.5
     - -101.4
   * - model SNR, 0 to 16 kHz (dB)
     - 69.21
     - 70.05
     - 68.13

Differential output offset over the 8 mismatch samples of the step at typ (offset_mv, the constant term of each sample's step fit, with int1 extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - value
   * - mean (mV)
     - -0.0995
   * - standard deviation, n - 1 (mV)
     - 1.923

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
