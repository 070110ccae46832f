# kutla-biquad

kutla-biquad is a fully differential switched-capacitor second-order
Butterworth low-pass for the acoustic channel of a wearable sensor chip. It
sits ahead of a 10-bit ADC, has its -3 dB corner at 1.00 kHz, runs at
32 kS/s from a 1.024 MHz clock and draws under 5 uW. It is built in IHP
SG13G2 with sg13_lv MOS devices and cap_cmim capacitors. The sampling
capacitors and the OTA currents follow from a written noise and settling
budget ([doc/error_budget.rst](doc/error_budget.rst)), the OTAs are telescopic
cascodes whose loads run at large overdrive so that their noise factor stays
near 1.45, and the OTA inputs sit at a replica-derived level VICM instead of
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

RESULTS_TABLE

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
