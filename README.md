# kutla-biquad

kutla-biquad is a fully differential switched-capacitor second-order
Butterworth low-pass for the acoustic channel of a wearable sensor chip. It
sits ahead of a 10-bit ADC, has its -3 dB corner at 1.00 kHz, runs at
32 kS/s from a 1.024 MHz clock and draws under 5 uW. It is built in IHP
SG13G2 with sg13_lv MOS devices and cap_cmim capacitors. The sampling
capacitors and the OTA currents follow from a written noise and settling
budget ([doc/error_budget.rst](doc/error_budget.rst)), the OTAs are telescopic
cascodes whose loads run at large overdrive so that their noise factor stays
near 1.45 (ota_gain bench, schematic, 1.45 to 1.48 over the corners), and the OTA inputs sit at a replica-derived level VICM instead of
VCM, so the stack keeps its headroom at 1.08 V and 0 C.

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

All figures are from the schematic (transistors, MIM arrays and estimated
wire loads, with the phase generator co-simulated), taken from the signoff
run of `.ci/run` on 2026-12-25. Noise is an estimate from .noise plus sampled
kT/C and is labelled so. Settling is a row at the slow corner only; the
other two corners are shown for reference.

| Row (bench) | Limit | typ | slow | fast | |
|---|---|---|---|---|---|
| 4 kHz attenuation against 500 Hz (tones) | 20 dB or more | 23.41 dB | 23.41 dB | 23.41 dB | met |
| -3 dB corner (step fit) | 960 to 1040 Hz | 999.7 Hz | 999.8 Hz | 999.3 Hz | met |
| -3 dB corner, 8 mismatch samples at typ (step) | 960 to 1040 Hz | 999.2 to 999.9 Hz | | | met |
| DC gain (step fit) | within 0.3 dB | -0.004 dB | -0.004 dB | -0.007 dB | met |
| pole Q, own row (step fit) | 0.686 to 0.728 | 0.706 | 0.706 | 0.706 | met |
| settling to 0.1 %, INT1 / INT2 (step) | 10 us at slow | 5.47 / 7.82 us | 5.70 / 7.89 us | 5.63 / 8.26 us | met |
| output noise 0 to 16 kHz at 70 C, estimate (noise) | 100 uVrms | 76.7 uVrms | 73.1 uVrms | 80.7 uVrms | met (stretch 70 uVrms missed) |
| THD, 0.6 Vpp at 500 Hz (thd) | -50 dB | -93.0 dB | -91.9 dB | -90.4 dB | met (stretch -60 dB met) |
| analog power with IBIAS (tones) | 5 uW at typ | 3.66 uW | 3.28 uW | 4.04 uW | met |
| differential phase margin, worst of 4 loops (loops) | 60 deg | 84.2 deg | 85.6 deg | 84.0 deg | met |
| common-mode phase margin, worst of 4 loops (loops) | 45 deg | 78.0 deg | 78.6 deg | 76.6 deg | met |
| start-up after PD (startup) | 100 us | 47.5 us | 63.1 us | 125.6 us | missed at fast, pending |
| model agreement | 2 % | | | | model not built, pending |
| phase generator bench, slack, routing | | | | | not built, pending |

The project's own rows on the block benches, in the same signoff run and on
the schematic, hold the budgets of the design review: the series switch time constant of the largest branch (0.086 us at
slow, budget 0.15 us), the OTA gain at +-0.15 V per side (69.6 dB or more,
budget 50 dB), the worst clock edge (4.8 ns at slow, budget 20 ns) and the
start-up of the bias cell (22.3 us at slow, budget 60 us).

## Running it

On a fresh machine with the tools below, the main job simulates the whole
filter at the typical corner (the step and the two tones), prints its figures
and writes `build/main/response.png`:

```
python3 -m pip install -r requirements.txt && make main
```

The tests (pytest of the measurement code, then `signoff run` on every
configuration in `signoff/`) run with:

```
python3 -m pip install -r requirements.txt && make check
```

`.ci/run` installs the Python packages of `requirements.txt`, builds the logic
and runs `make check`, then prints the open items.

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (the same
release as ngspice's libvvp), the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with numpy, pytest and matplotlib, and `signoff`, the sign-off command of
this machine. `signoff run` holds every bench to the locked limits in
`signoff/kutla_biquad.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list `signoff/pending`, with its reason.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | the circuits, one block per file, and the two scripts that type out the capacitor arrays and the clock drivers |
| `rtl/phasegen.sv` | the phase generator |
| `benches/` | ngspice decks and the command benches for loops and noise |
| `kutla/` | the loop equations, the measurement code, the plot of the main job |
| `tests/` | pytest of the measurement code, with its inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | error budget, design review, notes on failures and CPU time |
