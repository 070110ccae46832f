# kutla-biquad

kutla-biquad is a fully differential switched-capacitor second-order
Butterworth low-pass for the acoustic channel of a wearable sensor chip. It
sits ahead of a 10-bit ADC, has its -3 dB corner at 1.00 kHz, runs at
32 kS/s from a 1.024 MHz clock and draws about 4 uW (4.03 uW at typ, int1
extracted, in the CI run of Results). It is built in IHP
SG13G2 with sg13_lv MOS devices and cap_cmim capacitors. The sampling
capacitors and the OTA currents follow from a written noise and settling
budget ([doc/error_budget.rst](doc/error_budget.rst)), the OTAs are telescopic
cascodes whose loads run at large overdrive so that their noise factor stays
near 1.45 (ota_gain bench, schematic, 1.45 to 1.47 over the corners in the
CI run of Results), and the OTA inputs sit at a replica-derived level VICM
instead of VCM, so the stack keeps its headroom at 1.08 V and 0 C.

```
             +------------------------------ kutla_biquad ------------------------------+
 VINP/VINN --|--> [C1] --> INT1 (OTA1, CMFB, CA) --V1--> [C2] --> INT2 (OTA2, CMFB, CB, CO) --+--|--> VOUTP/VOUTN
 10 kOhm     |      ^                        ^                        |                       |  |    2 pF each
             |      +------ [C4] ------------+------- [C6] -----------+-----------------------+  |
             |  bias: IBIAS -> LV cascode mirrors -> Vbp_tail Vbp_cas Vbn_cas Vbn_load, VICM   |
             |  clkdrv: inverter drivers -> PHI1/B PHI1E/B PHI2/B PHI2E/B RST/B               |
             +-----------------------------------------^----------------------------------------+
 CLK, PD --> phasegen (SystemVerilog, divide by 32) --+
```

## Results

All figures are from the whole filter with its first integrator (int1)
extracted from the drawn layout (capacitance only), the second integrator,
the bias cell and the clock drivers on the schematic, and the phase
generator co-simulated. They come from the CI run of `.ci/run` on commit
55e8830, on a clean clone, on 2026-12-25. Noise is an estimate and is
labelled so. Settling is a row at the slow corner only; the other two
corners are shown for reference.

| Row (bench) | Limit | typ | slow | fast | |
|---|---|---|---|---|---|
| 4 kHz attenuation against 500 Hz (tones) | 20 dB or more | 23.46 dB | 23.46 dB | 23.46 dB | met |
| -3 dB corner (step fit) | 960 to 1040 Hz | 1000.3 Hz | 1000.2 Hz | 1000.0 Hz | met |
| -3 dB corner, 8 mismatch samples at typ (step) | 960 to 1040 Hz | 999.7 to 1000.8 Hz | | | met |
| DC gain (step fit) | within 0.3 dB | -0.005 dB | -0.004 dB | -0.008 dB | met |
| pole Q, own row (step fit) | 0.686 to 0.728 | 0.709 | 0.709 | 0.708 | met |
| settling to 0.1 %, INT1 / INT2 (step) | 10 us at slow | 5.15 / 7.47 us | 5.30 / 7.71 us | 5.33 / 7.75 us | met |
| share of the full-scale step, INT1 / INT2 (step, own row) | 0.95 or more | 0.993 / 0.991 | 0.993 / 0.992 | 0.993 / 0.991 | met |
| output noise 0 to 16 kHz at 70 C, estimate (noise) | 100 uVrms | 77.1 uVrms | 74.2 uVrms | 80.7 uVrms | met (stretch 70 uVrms missed) |
| THD, 0.6 Vpp at 500 Hz (thd) | -50 dB | -91.5 dB | -92.6 dB | -89.5 dB | met (stretch -60 dB met) |
| analog power with IBIAS (tones) | 5 uW at typ | 4.03 uW | 3.62 uW | 4.44 uW | met |
| differential phase margin, worst of 12 (loops) | 60 deg | 85.3 deg | 85.2 deg | 85.5 deg | met |
| common-mode phase margin, worst of 12 (loops) | 45 deg | 82.2 deg | 82.2 deg | 82.2 deg | met |
| start-up after PD (startup) | 100 us | 63.1 us | 78.7 us | 31.9 us | met |
| steady output common-mode error after RST (startup, own row) | 10 mV | 4.7 mV | 1.3 mV | 5.8 mV | met |
| model agreement | 2 % | | | | model not built, pending |
| phase generator bench, slack, routing | | | | | not built, pending |

The noise estimate counts the sampled kT/C of C1, C4, C2 and C6, each as
(1 + 4 n_f / 3) kT/C per side; the wideband noise on VOUT from fs/2 to
1 GHz, which the ADC folds, from .noise of the circuit frozen as the ADC
sees it (PHI1 high, PHI1E low); and each OTA's in-band noise from its
input-referred .noise density from 1 Hz to 16 kHz, shaped by the noise gain
of its integrator and the filter's response. It does not count noise below
1 Hz, the noise of the driver ahead of the filter, the part of an OTA's
wideband noise that the next branch samples beyond what the branch terms
carry, or the part below fs/2 of the frozen circuit's sources other than
the two OTAs (switches, CMFB, bias lines). ngspice has no
periodic noise analysis, so the figure is an estimate and not a simulation
of the switched circuit ([doc/notes/hold_noise.rst](doc/notes/hold_noise.rst)).

The drawn int1 covers 63,416 um² (int1.area_um2 of `signoff run
signoff/int1.toml` in the same CI run). It passes DRC and LVS (328 devices
and 24 ports), the project's own latch-up and wide-metal checks
(`layout/rules.py`), and its own row: extracted INT1 alone settles to
0.1 % in 7.27 us at slow on a full-scale step (share 1.002), against 10 us.

![int1](doc/int1.png)

The project's own rows on the block benches, in the same CI run and on the
schematic, hold the budgets of the design review: the series switch time
constant of the largest branch (0.121 us at slow, 0.049 us at fast with
1.08 V, budget 0.15 us), the OTA gain at +-0.15 V per side (71.8 dB or more
at the three corners and 61.6 dB at slow with 70 C, budget 50 dB), the
worst clock edge (4.2 ns at slow, 4.4 ns at slow with 70 C, budget 20 ns),
the start-up of the bias cell (36.4 us at slow, cold and hot, budget 60 us)
and RST released in the gap before PHI1 (0.98 us ahead of it).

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

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (the same
release as ngspice's libvvp), the IHP SG13G2 kit under `PDK_ROOT`, a Python
with KLayout's `klayout` module in `PYTHON_EXE` (it draws int1 from the
kit's PCells), Python 3 with numpy, pytest and matplotlib, and `signoff`,
the sign-off command of this machine, which runs KLayout for DRC, Magic for
extraction and netgen for LVS. `signoff run` holds every bench to the locked
limits in `signoff/kutla_biquad.limits.toml`. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on the pending list `signoff/pending`, with its reason.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | the circuits, one block per file, and the two scripts that type out the capacitor arrays and the clock drivers |
| `rtl/phasegen.sv` | the phase generator |
| `layout/` | `int1.py`, which draws int1 with klayout.db and the kit's PCells; `rules.py`, the project's check of the latch-up tap distance and the wide-metal spacing; `plot.py`, the picture of the drawn int1 |
| `benches/` | ngspice decks and the command benches for loops, noise and start-up |
| `kutla/` | the loop equations, the measurement and noise arithmetic, the netlist search on the flat extracted int1, the plot of the main job |
| `tests/` | pytest of the measurement code and of `layout/rules.py`, with their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the configurations of the filter and of int1, the locked limits and the pending list |
| `crossings/` | the configuration of `make crossings`, which runs each block bench at the crossings of process, supply and temperature, outside CI |
| `doc/` | datasheet, error budget, design review, notes on failures, crossings and CPU time |
