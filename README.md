# kutla-biquad

kutla-biquad is a fully differential switched-capacitor second-order
Butterworth low-pass for the acoustic channel of a wearable sensor chip. It
sits ahead of a 10-bit ADC, has its -3 dB corner at 1.00 kHz, runs at
32 kS/s from a 1.024 MHz clock and draws about 4.5 uW (4.472 uW at typ, int1
extracted, in the CI run of Results). It is built in IHP
SG13G2 with sg13_lv MOS devices and cap_cmim capacitors. The sampling
capacitors and the OTA currents follow from a written noise and settling
budget ([doc/error_budget.rst](doc/error_budget.rst)). The OTAs are telescopic
cascodes with an NMOS input pair in weak inversion and PMOS loads at large
overdrive, so that their noise factor n_f (the white input-referred noise in
units of 16 kT/(3 g_m1)) is 1.41 to 1.48 at the corners (ota_noise bench,
schematic, in the CI run of Results), and the OTA inputs sit at a
replica-derived level VICM instead of VCM. Every OTA device stays in
saturation at the swing that a full-scale input drives each integrator
output to (1.09 times 0.15 V per side, from the l1-norm of its impulse
response), with 0.53 mV at the least over 27 points of process, supply and
temperature (`make headroom` on commit febf752, schematic,
[doc/notes/headroom_hot.rst](doc/notes/headroom_hot.rst)).

```
             +------------------------------ kutla_biquad ------------------------------+
 VINP/VINN --|--> [C1] --> INT1 (OTA1, CMFB, CA) --V1--> [C2] --> INT2 (OTA2, CMFB, CB, CO) --+--|--> VOUTP/VOUTN
 10 kOhm     |      ^                        ^                        |                       |  |    2 pF each
             |      +------ [C4] ------------+------- [C6] -----------+-----------------------+  |
             |  bias: IBIAS -> stack replicas -> Vbn_tail Vbn_cas Vbp_cas Vbp_load, VICM      |
             |  clkdrv: inverter drivers -> PHI1/B PHI1E/B PHI2/B PHI2E/B RST/B               |
             +-----------------------------------------^----------------------------------------+
 CLK, PD --> phasegen (SystemVerilog, divide by 32) --+
                 |
                 +----------------------------------------------------------------------------------> SAMPLE
```

## Results

All figures come from one CI run, named above the table. The whole-filter
rows are simulated with the first integrator (int1) extracted from the drawn
layout (capacitance only), the second integrator, the bias cell and the
clock drivers on the schematic, and the phase generator co-simulated. Block
rows run on the schematic of their block, the model rows on the real-number
model with its parameters measured at the same corner, and the logic rows on
the RTL and on the routed netlist. Noise is an estimate and is labelled so.
The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) holds the same table,
the model's parameters, the phase generator's figures and the main curves.

<!-- results table, typed out by python3 -m kutla.datasheet -->

Figures of the CI run of .ci/run on commit 99353ec, 2026-12-26.

| Row | Limit | typ | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| 4 kHz attenuation against 500 Hz, whole circuit with its logic, typical | 20 dB or more | 23.47 |  |  | extracted | met |
| 4 kHz attenuation against 500 Hz, whole circuit with its logic | 20 dB or more | 23.47 | 23.47 | 23.47 | extracted | met |
| -3 dB corner fitted from the step response | 960 to 1040 Hz | 998.2 | 998.5 | 997.3 | extracted | met |
| -3 dB corner fitted from the step response, under mismatch | 960 to 1040 Hz | 997.9 to 998.6 (8 samples) |  |  | extracted | met |
| DC gain fitted from the step response | -0.3 to 0.3 dB | -0.0116 | -0.0116 | -0.031 | extracted | met |
| integrator step settling to 0.1%, each integrator | 10 us or less |  | 6.663 |  | extracted | met |
| differential output noise 0 to 16 kHz, hot; an estimate from .noise plus sampled kT/C | 100 uVrms or less | 76.1 (temp=70) | 73.11 (temp=70) | 80.77 (temp=70) | extracted, estimate | met |
| stretch goal for the output noise, hot | 70 uVrms or less | 76.1 (temp=70) | 73.11 (temp=70) | 80.77 (temp=70) | extracted, estimate | stretch, missed |
| THD at 0.6 Vpp differential and 500 Hz | -50 dB or less | -93.36 | -90.4 | -84.77 | extracted | met |
| stretch goal for THD at typical | -60 dB or less | -93.36 |  |  | extracted | stretch, met |
| analog supply power from a transient, with the bias reference | 5 uW or less | 4.472 |  |  | extracted | met |
| differential loop phase margin of each integrator, in both phases | 60 deg or more | 84.36 | 84.34 | 84.37 | extracted | met |
| common-mode feedback loop phase margin of each integrator, in both phases | 45 deg or more | 89.39 | 89.59 | 89.53 | extracted | met |
| start-up from zero current after PD release, until every OTA tail is within 5% of its design current and every OTA input and output common mode is within 10 mV of VICM and VCM, after RST too | 100 us or less | 31.77 | 16.14 | 16.14 | extracted | met |
| model -3 dB corner against the transistors at the same corner | 2 % or less | 0.04668 | 0.03308 | 0.1092 | model against extracted | met |
| self-checking bench and reset test of the phase generator in Icarus | 0 or less | 0 |  |  | RTL | met |
| setup and hold slack of the routed phase generator at the slow and fast corners with a 5% derate | 0 ns or more | 0.1116 |  |  | routed netlist | met |
| routing violations of the phase generator after the stock flow | 0 or less | 0 |  |  | routed netlist | met |
| pole Q of the fitted step response, Butterworth 0.707 within 3 %; a delay-free damping branch gives 0.80 | 0.686 to 0.728 | 0.7075 | 0.7076 | 0.7069 | extracted | met |
| each integrator's measured step against its full-scale step, so settling is judged on a full-scale step | 0.95 or more | 0.9882 | 0.9891 | 0.9839 | extracted | met |
| steady output common mode of each integrator against VCM at the end of each phase, both start-up runs | 10 mV or less | 1.706 | 0.599 | 5.848 | extracted | met |
| RST falls inside the gap before PHI1, at least half a clock ahead of it | 0.5 to 1.95 us | 0.977 | 0.978 | 0.977 | extracted | met |
| series time constant of the two switches of the largest branch (C2) at VCM and VICM | 0.15 us or less | 0.03761 | 0.07484 | 0.02364 | schematic | met |
| OTA1 open-loop gain at the full-scale swing of V1 around VCM (benches/swing.inc), the worse end | 50 dB or more | 61.22 | 61.36 | 60.31 | schematic | met |
| OTA2 open-loop gain at the full-scale swing of VOUT around VCM (benches/swing.inc), the worse end | 50 dB or more | 61.22 | 61.36 | 60.31 | schematic | met |
| worst 10-90 % edge of any switch driver output into 24 gates and 0.1 pF | 20 ns or less | 2.643 | 4.2 | 1.828 | schematic | met |
| bias generator start-up from zero current after PD falls, inside RST | 60 us or less | 10.4 | 12.08 | 10.3 | schematic | met |
| analog supply current in power-down from a transient, with the bias reference | 40 nA or less |  |  | 29.13 |  | met |
| -3 dB corner of the model's own step, which sees a slip in a capacitor array that the agreement row cannot | 960 to 1040 Hz | 998.7 | 998.8 | 998.4 | model | met |
| pole Q of the model's own step | 0.686 to 0.728 | 0.7076 | 0.7076 | 0.7075 | model | met |
| the self-checking bench and reset test on the flow's netlist with the kit's cell models | 0 or less | 0 |  |  | routed netlist | met |
| slew, capacitance and fanout violations of the routed phase generator | 0 or less | 0 |  |  | routed netlist | met |
| worst Vds minus Vdsat of any device of each OTA at the full-scale swing of its output around VCM | 0 mV or more | 7.015 | 0.6679 | 7.987 | schematic | met |
| integrator step settling to 0.1 % of the full-scale step, slowest phase of each integrator, slow and hot | 10 us or less |  | 8.085 (temp=70) |  | extracted | met |
| THD at 0.6 Vpp differential and 500 Hz, slow and hot | -50 dB or less |  | -90.28 (temp=70) |  | extracted | met |
| worst Vds minus Vdsat of any device of each OTA at full-scale swing, slow and hot | 0 mV or more |  | 0.8489 (temp=70) |  | schematic | met |
| OTA1 open-loop gain at full-scale swing, slow and hot | 50 dB or more |  | 56.05 (temp=70) |  | schematic | met |
| OTA2 open-loop gain at full-scale swing, slow and hot | 50 dB or more |  | 56.01 (temp=70) |  | schematic | met |
| bias generator start-up from zero current, slow and hot | 60 us or less |  | 13.3 (temp=70) |  | schematic | met |
| series switch time constant of the largest branch, fast and hot at 1.08 V | 0.15 us or less |  |  | 0.03445 (vdd=1.08) | schematic | met |
| worst switch driver edge, slow and hot | 20 ns or less |  | 4.383 (temp=70) |  | schematic | met |
| worst Vds minus Vdsat of any device of each OTA at full-scale swing, fast and cold at 1.08 V | 0 mV or more |  |  | 0.5345 (temp=0 vdd=1.08) | schematic | met |
| worst Vds minus Vdsat of any device of each OTA at full-scale swing, fast and hot at 1.08 V | 0 mV or more |  |  | 1.432 (vdd=1.08) | schematic | met |
| OTA1 noise factor from its .noise sweep | 1.5 or less | 1.442 | 1.415 | 1.481 |  | met |
| OTA2 noise factor from its .noise sweep | 1.5 or less | 1.442 | 1.415 | 1.481 |  | met |
| OTA1 noise factor, slow and hot | 1.5 or less |  | 1.469 (temp=70) |  |  | met |
| OTA2 noise factor, slow and hot | 1.5 or less |  | 1.469 (temp=70) |  |  | met |
| OTA1 noise factor, fast and hot at 1.08 V | 1.5 or less |  |  | 1.483 (vdd=1.08) |  | met |
| OTA2 noise factor, fast and hot at 1.08 V | 1.5 or less |  |  | 1.483 (vdd=1.08) |  | met |
| time from the bias cell's settling to RST's fall, VICM loaded by CA and CB of both integrators | 10 us or more | 52.1 | 50.42 | 52.2 | schematic | met |
| time from the bias cell's settling to RST's fall, slow and hot | 10 us or more |  | 49.2 (temp=70) |  | schematic | met |

<!-- end of results table -->

The noise estimate counts the sampled kT/C of C1, C4, C2 and C6, each as
(1 + 4 n_f / 3) kT/C per side; the wideband noise that the ADC's hold
capacitors take from VOUT when SAMPLE falls, from fs/2 to 1 GHz, which the
ADC folds, from .noise of the circuit frozen in that state (PHI1 and PHI1E
high, the sampler's track switch closed); and each OTA's in-band noise from its
input-referred .noise density from 1 Hz to 16 kHz, shaped by the noise gain
of its integrator and the filter's response. It does not count noise below
1 Hz, the noise of the driver ahead of the filter, the kT/C of the ADC's own
track switch, which belongs to the ADC, the part of an OTA's
wideband noise that the next branch samples beyond what the branch terms
carry, or the part below fs/2 of the frozen circuit's sources other than
the two OTAs (switches, CMFB, bias lines). ngspice has no
periodic noise analysis, so the figure is an estimate and not a simulation
of the switched circuit ([doc/notes/hold_noise.rst](doc/notes/hold_noise.rst)).

The ADC tracks VOUT while the phase generator's SAMPLE output is high and
takes it at SAMPLE's fall, two clocks before PHI1 falls, on an edge that
moves no switch. Every whole-filter bench loads VOUT with the ADC's
switched sampler (2 pF a side, reset to VCM one clock before each track)
and reads each figure from its held value at SAMPLE's fall
([doc/notes/adc_sampler.rst](doc/notes/adc_sampler.rst)). The bench clock
is an XSPICE square and the whole-filter decks run at a charge tolerance of
the largest capacitors, which brought a whole-filter run from 264 to 89 CPU
seconds per simulated millisecond at typ (0.5 ms of the tones deck with int1
extracted, before and after side by side on an idle machine, 2026-12-26,
[doc/notes/cpu_time.rst](doc/notes/cpu_time.rst)).

The drawn int1 covers 65,856 um² (int1.area_um2 of `signoff run
signoff/int1.toml` in the same CI run). It passes DRC and LVS (328 devices
and 24 ports), the project's own latch-up and wide-metal checks
(`layout/rules.py`), and its own row: extracted INT1 alone settles to
0.1 % in 6.80 us at slow on a full-scale step (share 1.001), against 10 us.
Its extraction holds 2,318 fF of wiring (capacitance only).

The four planted faults of `tests/faults/` were each caught in the same run:
an open via on vbp_load in the drawn int1 (lvs), an OTA2 cascode gated by
the wrong bias (ota_margin on the schematic, -178.0 mV at fast), C2 of int2 two units
short a side (model_f3db of the model, 900.8 Hz at fast, while the agreement row still
passes) and an early phase that falls with its phase (logic_bench, 42
failures).

![int1](doc/int1.png)

## Running it

On a fresh machine with the tools below, the main job simulates the whole
filter at the typical corner (the step and the two tones), prints its figures
and writes `build/main/response.png`:

```
python3 -m pip install -r requirements.txt && make main
```

The tests (pytest of the measurement code and the rule script, the rule
script on int1, then `signoff run` on every configuration in `signoff/`)
run with:

```
python3 -m pip install -r requirements.txt && make check
```

`.ci/run` installs
the Python packages of `requirements.txt`, checks the tools, the kit and
`PYTHON_EXE`, builds the logic and int1's GDS and runs `make check`, then
prints the open items on every exit. `make crossings` runs the block
benches at the crossings of process, supply and temperature, outside CI
([doc/notes/crossings.rst](doc/notes/crossings.rst)).

After a whole `signoff run`, the results table above, the tables of the
datasheet (`doc/performance.rst`) and its curves are typed out from the
run's folders with

```
make datasheet RUN="CI run of .ci/run on commit 1234567, 2026-12-25"
```

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (the same
release as ngspice's libvvp), the IHP SG13G2 kit under `PDK_ROOT`, a Python
with KLayout's `klayout` module in `PYTHON_EXE` (it draws int1 from the
kit's PCells), Python 3 with numpy, pytest and matplotlib, and `signoff`,
the sign-off command of this machine, which runs KLayout for DRC, Magic for
extraction and netgen for LVS. The phase generator goes through the stock
OpenROAD-flow-scripts flow in `FLOW_HOME` with Yosys, OpenROAD and OpenSTA. `signoff run` holds every bench to the locked
limits in `signoff/kutla_biquad.limits.toml`. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on the pending list `signoff/pending`, with its reason.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | the circuits, one block per file, and the two scripts that type out the capacitor arrays and the clock drivers |
| `rtl/phasegen.sv` | the phase generator |
| `model/` | the real-number SystemVerilog model of the filter and its testbench |
| `flow/phasegen/` | the flow configuration and constraints of the phase generator |
| `layout/` | `int1.py`, which draws int1 with klayout.db and the kit's PCells; `rules.py`, the project's check of the latch-up tap distance and the wide-metal spacing; `plot.py`, the picture of the drawn int1 |
| `benches/` | ngspice decks, the command benches for loops, noise, start-up and the model, and the phase generator's testbench and flow script |
| `kutla/` | the loop equations, the measurement and noise arithmetic, the netlist search on the flat extracted int1, the model's parameters and long-record figures, the plot of the main job and the datasheet's tables and curves |
| `tests/` | pytest of the measurement, model, datasheet and flow-report code, the phase generator's bench script and `layout/rules.py`, with their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the configurations of the filter and of int1, the locked limits and the pending list |
| `crossings/` | the configuration of `make crossings`, which runs each block bench at the crossings of process, supply and temperature, outside CI |
| `doc/` | datasheet, error budget, design review, notes on failures, crossings and CPU time |
